// imacol control logic

module imacol_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        range16,
  input  logic [15:0] act,
  input  logic        we,
  input  logic [3:0]  waddr,
  input  logic        wdata,
  input  logic        dec,
  input  logic        rdy,
  output logic [4:0]  count,
  output logic        valid,
  output logic        fsync,
  output logic        pd,
  output logic        pre_b,
  output logic        preb_b,
  output logic [15:0] rd,
  output logic [15:0] rdr,
  output logic [15:0] wr,
  output logic [15:0] wrr,
  output logic        wen,
  output logic        wenr,
  output logic        wd,
  output logic        dac_b3,
  output logic        dac_b2,
  output logic        dac_b1,
  output logic        dac_b0,
  output logic        dac_h,
  output logic        dac_rst_b,
  output logic        cmp_clk
);

  // Decode one phase of the Johnson frame counter
  function automatic logic phase_is(input logic [3:0] p, input int k);
    case (k)
      0: phase_is = ~p[3] & ~p[0];
      1: phase_is = p[0] & ~p[1];
      2: phase_is = p[1] & ~p[2];
      3: phase_is = p[2] & ~p[3];
      4: phase_is = p[3] & p[0];
      5: phase_is = p[1] & ~p[0];
      6: phase_is = p[2] & ~p[1];
      default: phase_is = p[3] & ~p[2];
    endcase
  endfunction

  logic gclk, stop;
  logic sleep, sync1, sync2;
  logic [3:0] phase, phase_n;
  logic frame_gate, frame_clk, count_gate, count_clk;
  logic conv_r, wtype_r, mwrite_r, range16_r, replica_ok;
  logic [15:0] act_r;
  logic [3:0] waddr_r;
  logic [3:0] q;
  logic top;
  logic init_b, arm, dac_arm, sen;
  logic read_end, read_lo, read_hi, write_main, write_rep;
  logic [15:0] row_sel, rep_sel;
  logic [4:0] tsel;
  logic [3:0] code;
  logic full;
  logic [4:0] result;

  // Stop the clock at the pin
  // Both sleep and en change only while clk is high, so the OR never glitches and parks gclk high.
  assign stop = sleep & ~en;
  assign pd = stop;

  sky130_fd_sc_hd__or2_4 clock_stop (.A(clk), .B(stop), .X(gclk));

  // Power state
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= en;
      sync2 <= sync1;
    end

  // Enter sleep at edge 1 of a frame that sampled en low; leave it once the synchroniser sees en.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n)
      sleep <= 1'b1;
    else if (sleep)
      sleep <= ~sync2;
    else
      sleep <= phase_is(phase, 0) & ~conv_r & ~wtype_r;

  // Frame counter
  // A Johnson code changes one bit an edge, so every phase window below decodes without hazards.
  // Reset parks it in phase 7 so that the first edge after wake is edge 0.
  always_ff @(posedge gclk or posedge sleep)
    if (sleep)
      phase <= 4'b1000;
    else
      phase <= {phase[2:0], ~phase[3]};

  always_ff @(negedge gclk)
    phase_n <= phase;

  // Frame sync and clock gates
  assign frame_gate = phase_is(phase, 7) & ~sleep;
  assign count_gate = frame_gate & conv_r;
  assign fsync = frame_gate;

  sky130_fd_sc_hd__dlclkp_1 frame_clock (.CLK(gclk), .GATE(frame_gate), .GCLK(frame_clk));
  sky130_fd_sc_hd__dlclkp_1 count_clock (.CLK(gclk), .GATE(count_gate), .GCLK(count_clk));

  // Register the frame inputs at edge 0
  always_ff @(posedge frame_clk or posedge sleep)
    if (sleep) begin
      conv_r   <= 1'b0;
      wtype_r  <= 1'b0;
      mwrite_r <= 1'b0;
      wd       <= 1'b0;
    end else begin
      conv_r   <= en & ~we & replica_ok;
      wtype_r  <= en & (we | ~replica_ok);
      mwrite_r <= en & we & replica_ok;
      wd       <= wdata;
    end

  always_ff @(posedge frame_clk) begin
    act_r     <= act;
    waddr_r   <= waddr;
    range16_r <= range16;
  end

  // Replica set-up survives sleep
  // The sleep term keeps D steady while the gate latch may still hold its power-up state.
  always_ff @(posedge frame_clk or negedge rst_n)
    if (!rst_n)
      replica_ok <= 1'b0;
    else
      replica_ok <= replica_ok | (en & ~sleep);

  // Deliver the result
  assign code = range16_r ? q : {1'b0, q[3:1]};
  assign full = range16_r ? &q & top : &q[3:1] & top;
  assign result = full ? (range16_r ? 5'd16 : 5'd8) : {1'b0, code};

  always_ff @(posedge count_clk or posedge sleep)
    if (sleep)
      count <= 5'd0;
    else
      count <= result;

  always_ff @(posedge gclk or posedge sleep)
    if (sleep)
      valid <= 1'b0;
    else
      valid <= phase_is(phase, 7) & conv_r;

  // Precharge and DAC reset
  // At edge 0 conv_r follows phase[3], since the gate latch delays frame_clk, so arm cannot pulse there.
  // A zero-delay simulation may still show a zero-width pulse on pre_b at that edge.
  assign arm = conv_r & (phase[0] | phase[3]);
  assign preb_b = wtype_r & phase[0] & ~phase[2];
  assign pre_b = arm | preb_b;
  // Return the DAC to vdd and reset its top plate from the falling edge after the last strobe to the falling
  // edge after edge 0, so that the top plate has a full cycle to shed the step of the returning bottom plates.
  assign dac_rst_b = ~sleep & ~phase_is(phase_n, 7);
  assign dac_arm = arm & ~phase_is(phase_n, 7);

  // Read pulse
  // Rows 8 to 15 take their own pulse net, so main and replica of each row stay one gate from it.
  sky130_fd_sc_hd__mux2_1 read_stop (.A0(phase[2]), .A1(phase[1]), .S(range16_r), .X(read_end));
  sky130_fd_sc_hd__and3b_2 read_pulse_lo (.A_N(read_end), .B(phase[0]), .C(conv_r), .X(read_lo));
  sky130_fd_sc_hd__and4b_2 read_pulse_hi (.A_N(read_end), .B(phase[0]), .C(conv_r), .D(range16_r),
                                          .X(read_hi));

  // Write pulse
  sky130_fd_sc_hd__and3b_2 write_pulse_main (.A_N(phase[1]), .B(phase[0]), .C(mwrite_r), .X(write_main));
  sky130_fd_sc_hd__and3b_2 write_pulse_rep (.A_N(phase[1]), .B(phase[0]), .C(wtype_r), .X(write_rep));
  sky130_fd_sc_hd__and3b_1 write_enable_main (.A_N(phase_n[1]), .B(phase[0]), .C(mwrite_r), .X(wen));
  sky130_fd_sc_hd__and3b_1 write_enable_rep (.A_N(phase_n[1]), .B(phase[0]), .C(wtype_r), .X(wenr));

  // Select rows
  always_comb
    for (int i = 0; i < 16; i++) begin
      row_sel[i] = waddr_r == 4'(i);
      rep_sel[i] = row_sel[i] | ~mwrite_r;
    end

  // Gate the wordlines
  for (genvar i = 0; i < 16; i++) begin : row
    logic read_pulse;
    assign read_pulse = (i < 8) ? read_lo : read_hi;
    sky130_fd_sc_hd__and2_1 read_main (.A(read_pulse), .B(act_r[i]), .X(rd[i]));
    sky130_fd_sc_hd__and2_1 read_rep (.A(read_pulse), .B(conv_r), .X(rdr[i]));
    sky130_fd_sc_hd__and2_1 write_main_row (.A(write_main), .B(row_sel[i]), .X(wr[i]));
    sky130_fd_sc_hd__and2_1 write_rep_row (.A(write_rep), .B(rep_sel[i]), .X(wrr[i]));
  end

  // Strobe the comparator
  // sen changes only on falling edges or while its phase term is zero, so the AND with gclk is clean.
  assign sen = conv_r & (phase_n[2] | (range16_r & phase_n[1]));
  assign tsel[3] = range16_r ? phase_is(phase_n, 2) : phase_is(phase_n, 3);
  assign tsel[2] = range16_r ? phase_is(phase_n, 3) : phase_is(phase_n, 4);
  assign tsel[1] = range16_r ? phase_is(phase_n, 4) : phase_is(phase_n, 5);
  assign tsel[0] = range16_r & phase_is(phase_n, 5);
  assign tsel[4] = phase_is(phase_n, 6);

  sky130_fd_sc_hd__and2_2 strobe (.A(gclk), .B(sen), .X(cmp_clk));

  // Successive approximation
  // Cycle 0 loads the trial-1 code asynchronously, since rdy is the only clock of this register.
  assign init_b = phase[3] | phase[0];

  always_ff @(posedge rdy or negedge init_b)
    if (!init_b) begin
      q   <= 4'b0111;
      top <= 1'b0;
    end else begin
      for (int i = 3; i >= 0; i--)
        if (tsel[i])
          q[i] <= dec;
        else if (i < 3 && tsel[i+1])
          q[i] <= 1'b0;
      if (tsel[4])
        top <= dec;
    end

  // Drive the DAC
  assign dac_b3 = dac_arm & q[3];
  assign dac_b2 = dac_arm & q[2];
  assign dac_b1 = dac_arm & q[1];
  assign dac_b0 = dac_arm & (q[0] | ~range16_r);
  assign dac_h  = dac_arm & range16_r;

endmodule
