// imacol control logic

module imacol_ctrl
  import imacol_phase::*;
(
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

  logic gclk, stop, sleep;
  logic [3:0] phase, phase_n;
  logic conv_r, wtype_r, mwrite_r, range16_r;
  logic [15:0] act_r, row_sel, rep_sel;
  logic wd_r;
  logic [3:0] q;
  logic top;
  logic init_b, arm, dac_arm, sen;
  logic read_end, read_lo, read_hi, write_main, write_rep;
  logic [4:0] tsel;

  // Stop the clock at the pin
  // Both sleep and en change only while clk is high, so the OR never glitches and parks gclk high.
  // gclk reaches six gate inputs and no flop, so a 2x drive is enough.
  assign stop = sleep & ~en;
  assign pd = stop;

  sky130_fd_sc_hd__or2_2 clock_stop (.A(clk), .B(stop), .X(gclk));

  // Sequence the frame
  imacol_core core (.gclk, .rst_n, .en, .range16, .act, .we, .waddr, .wdata, .q, .top, .sleep, .phase,
                    .phase_n, .conv_r, .wtype_r, .mwrite_r, .range16_r, .act_r, .row_sel, .rep_sel, .wd_r,
                    .count, .valid, .fsync);

  // Drive the write data
  sky130_fd_sc_hd__buf_1 write_data (.A(wd_r), .X(wd));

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
  assign init_b = phase[3] | phase[0];

  imacol_sar sar (.rdy, .dec, .init_b, .tsel, .dac_arm, .range16(range16_r), .q, .top,
                  .dac_b3, .dac_b2, .dac_b1, .dac_b0, .dac_h);

endmodule
