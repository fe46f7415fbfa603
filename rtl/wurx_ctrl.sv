// Mode decoder of the bugwake receiver, which holds its mode and test_en pins while hold is high.
`default_nettype none

module wurx_ctrl (
    input  wire [1:0] mode,
    input  wire       test_en,
    input  wire       atest_sel,
    input  wire       hold,
    input  wire       rst_n,
    output wire       det1,
    output wire       amp1,
    output wire       det4,
    output wire       amp4,
    output wire       en23,
    output wire       wake,
    output wire       sel4,
    output wire       trk,
    output wire       tst1,
    output wire       tst4,
    output wire       aten,
    output wire       asel,
    output wire       en_bias,
    output wire       en_lna
);

  // PIN LATCHES
  // Transparent while hold is low, so a change of mode or test_en during hold
  // waits for the next tracking phase. atest_sel only steers the test
  // multiplexer, so it passes unlatched and a tester can switch it in hold.
  logic [1:0] mode_q;
  logic       test_q;

  always_latch begin
    if (!rst_n) begin
      mode_q = 2'b00;
      test_q = 1'b0;
    end else if (!hold) begin
      mode_q = mode;
      test_q = test_en;
    end
  end

  // MODE DECODE
  wire low_power = (mode_q == 2'b01);
  wire boosted   = (mode_q == 2'b10);
  wire lna       = (mode_q == 2'b11);

  assign wake    = low_power | boosted;
  assign det1    = low_power;
  assign amp1    = boosted | lna;
  assign det4    = boosted;
  assign amp4    = lna;
  assign en23    = boosted | lna;
  assign sel4    = boosted;
  assign en_bias = wake | lna;
  assign en_lna  = boosted | lna;

  // TEST CONTROLS
  assign tst1 = test_q & low_power;
  assign tst4 = test_q & boosted;
  assign aten = test_q & wake;
  assign asel = aten & atest_sel;

  // TRACK STROBE
  // trk is built from kit cells instantiated here, because synthesis could map it to a form such as
  // ~hold & wake & (mode_q == mode), which races at a hold fall. Each term ANDs det1 or det4 with the pins of
  // its own mode, so trk rises only two gates after the newly latched det1 or det4, and pins that select a mode
  // without wake enable no term.
  wire track1_n, track4_n;

  sg13g2_nand3b_1 track1 (.Y(track1_n), .A_N(mode[1]), .B(mode[0]), .C(det1));
  sg13g2_nand3b_1 track4 (.Y(track4_n), .A_N(mode[0]), .B(mode[1]), .C(det4));
  sg13g2_a21oi_1  track  (.Y(trk), .A1(track1_n), .A2(track4_n), .B1(hold));

endmodule

`default_nettype wire
