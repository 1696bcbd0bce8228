// Frame test of the synthesised control logic

`timescale 1ns / 1ps

module ctrl_frames;

  reg clk = 1'b1, rst_n = 1'b0, en = 1'b0, range16 = 1'b1, we = 1'b0, wdata = 1'b0;
  reg [15:0] act = 16'hffff;
  reg [3:0] waddr = 4'd0;
  reg dec = 1'b0, rdy = 1'b0;
  wire [4:0] count;
  wire valid, fsync, pd, pre_b, preb_b, wen, wenr, wd, dac_b3, dac_b2, dac_b1, dac_b0, dac_h, dac_rst_b, cmp_clk;
  wire [15:0] rd, rdr, wr, wrr;
  wire [3:0] code = {dac_b3, dac_b2, dac_b1, dac_b0};
  integer target = 0;

  imacol_ctrl dut (.clk, .rst_n, .en, .range16, .act, .we, .waddr, .wdata, .dec, .rdy, .count, .valid, .fsync,
                   .pd, .pre_b, .preb_b, .rd, .rdr, .wr, .wrr, .wen, .wenr, .wd, .dac_b3, .dac_b2, .dac_b1, .dac_b0,
                   .dac_h, .dac_rst_b, .cmp_clk);

  always #2.5 clk = ~clk;

  // Decide against the target as an ideal comparator would, ready 0.3 ns after the decision
  always @(posedge cmp_clk) begin
    #0.3 dec = (range16 ? 2 * target : 4 * target) > 2 * code + dac_h;
    #0.3 rdy = 1'b1;
  end

  always @(negedge cmp_clk) begin
    #0.2 rdy = 1'b0;
    dec = 1'b0;
  end

  // Print each count as it is delivered
  always @(posedge clk)
    if (valid !== 1'b0)
      $display("count %0d valid %b", count, valid);

  task frames(input integer n);
    repeat (n) begin
      @(posedge fsync);
      @(negedge fsync);
    end
  endtask

  // Start parked with en low, so the first wake clocks every gate from power-up
  integer t, r;
  initial begin
    #11 rst_n = 1'b1;
    #20 en = 1'b1;
    frames(3);

    // Step through every count of both ranges
    for (r = 0; r < 2; r = r + 1)
      for (t = 0; t <= (r ? 8 : 16); t = t + 1) begin
        @(posedge fsync);
        #1 range16 = !r;
        act = $random;
        @(posedge clk);
        #1 target = t;
      end

    // Write a row, then sleep and wake twice
    @(posedge fsync);
    #1 we = 1'b1;
    waddr = 4'd5;
    wdata = 1'b1;
    @(posedge fsync);
    #1 we = 1'b0;
    range16 = 1'b1;
    @(posedge fsync);
    #1 en = 1'b0;
    #200 @(posedge clk);
    #1 en = 1'b1;
    frames(4);
    @(posedge clk);
    #1 en = 1'b0;
    target = 11;
    #97 en = 1'b1;
    frames(4);
    $display("done");
    $finish;
  end

  // Stop a run whose frame counter never starts
  initial begin
    #5000 $display("timeout");
    $finish;
  end

endmodule
