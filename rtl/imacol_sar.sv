// imacol SAR register and DAC drive

module imacol_sar (
  input  logic       rdy,
  input  logic       dec,
  input  logic       init_b,
  input  logic [4:0] tsel,
  input  logic       dac_arm,
  input  logic       range16,
  output logic [3:0] q,
  output logic       top,
  output logic       dac_b3,
  output logic       dac_b2,
  output logic       dac_b1,
  output logic       dac_b0,
  output logic       dac_h
);

  logic [4:0] decided, capture;
  logic [3:0] tried;

  // Capture each trial in its own flop
  // dec goes straight to every D pin and each trial's flop is clocked by rdy through a latch gate that the
  // trial's window opens. rdy rises only after dec has settled, so the capture has the comparator's ready
  // delay and the gate's own delay in hand at every corner, with no logic between dec and D.
  // tsel moves after a falling edge, which may come while rdy is still high; the gate latch is closed then.
  // init_b clears every trial asynchronously in cycle 0, since rdy is the only clock of these flops.
  for (genvar i = 0; i < 5; i++) begin : trial
    sky130_fd_sc_hd__dlclkp_1 capture_gate (.CLK(rdy), .GATE(tsel[i]), .GCLK(capture[i]));
    sky130_fd_sc_hd__dfrtp_1 decision (.CLK(capture[i]), .D(dec), .RESET_B(init_b), .Q(decided[i]));
    if (i < 4) begin : upper
      sky130_fd_sc_hd__dfrtp_1 done (.CLK(capture[i]), .D(1'b1), .RESET_B(init_b), .Q(tried[i]));
    end
  end

  // Form the code
  // A bit under trial is down, a decided bit holds its decision, and a bit not yet tried is up.
  // When tried rises the bit moves from 0 to its decision, which settles with it, so the code never glitches up.
  assign q[3] = tried[3] & decided[3];
  for (genvar i = 0; i < 3; i++) begin : code_bit
    assign q[i] = tried[i] ? decided[i] : ~tried[i+1];
  end
  assign top = decided[4];

  // Drive the DAC
  assign dac_b3 = dac_arm & q[3];
  assign dac_b2 = dac_arm & q[2];
  assign dac_b1 = dac_arm & q[1];
  assign dac_b0 = dac_arm & (q[0] | ~range16);
  assign dac_h  = dac_arm & range16;

endmodule
