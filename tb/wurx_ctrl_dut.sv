// Wrapper that gives the RTL and the gate netlist of wurx_ctrl one port list.
`default_nettype none

module wurx_ctrl_dut (
    input  wire [1:0]  mode,
    input  wire        test_en,
    input  wire        atest_sel,
    input  wire        hold,
    input  wire        rst_n,
    output wire [13:0] out    // det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna
);
  wire det1, amp1, det4, amp4, en23, wake, sel4, trk, tst1, tst4, aten, asel, en_bias, en_lna;
  assign out = {det1, amp1, det4, amp4, en23, wake, sel4, trk, tst1, tst4, aten, asel, en_bias, en_lna};

  // Yosys splits the mode bus of the gate netlist into the ports \mode[0] and \mode[1].
`ifdef GATES
  wurx_ctrl dut (.\mode[0] (mode[0]), .\mode[1] (mode[1]),
`else
  wurx_ctrl dut (.mode(mode),
`endif
      .test_en(test_en), .atest_sel(atest_sel), .hold(hold), .rst_n(rst_n),
      .det1(det1), .amp1(amp1), .det4(det4), .amp4(amp4), .en23(en23), .wake(wake), .sel4(sel4), .trk(trk),
      .tst1(tst1), .tst4(tst4), .aten(aten), .asel(asel), .en_bias(en_bias), .en_lna(en_lna));
endmodule

`default_nettype wire
