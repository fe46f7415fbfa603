// Reference model of wurx_ctrl, written from the Modes section of bugwake architecture.
`default_nettype none

package wurx_ctrl_ref_pkg;

  localparam int OUTPUT_COUNT = 14;  // det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna

  typedef logic [3:0] pins_t;     // {mode, test_en, atest_sel}
  typedef logic [2:0] latched_t;  // {mode, test_en}

  localparam latched_t RESET_STATE = 3'b000;

  // LATCHED PINS
  // The model takes the pins once they have settled. This matches the latches only because the pins are kept
  // stable around the rising edge of hold. atest_sel is not latched.
  function automatic latched_t next_state(latched_t now, pins_t pins, logic hold, logic rst_n);
    if (rst_n === 1'b0) return RESET_STATE;
    if (hold === 1'b0) return pins[3:1];
    return now;
  endfunction

  // OUTPUTS
  function automatic logic [OUTPUT_COUNT-1:0] outputs(latched_t state, pins_t pins, logic hold);
    logic [1:0] mode;
    logic test_en, atest_sel;
    logic det1, amp1, det4, amp4, en23, wake, sel4, trk, tst1, tst4, aten, asel, en_bias, en_lna;
    {mode, test_en} = state;
    atest_sel = pins[0];

    // Mode table
    {det1, amp1, det4, amp4, en23, wake, sel4, en_bias, en_lna} = '0;
    case (mode)
      2'b00: ;
      2'b01: begin det1 = 1; wake = 1; en_bias = 1; end
      2'b10: begin amp1 = 1; en23 = 1; det4 = 1; wake = 1; sel4 = 1; en_bias = 1; en_lna = 1; end
      2'b11: begin amp1 = 1; en23 = 1; amp4 = 1; en_bias = 1; en_lna = 1; end
      default: {det1, amp1, det4, amp4, en23, wake, sel4, en_bias, en_lna} = 'x;
    endcase

    // Tracking needs a wake mode that the latches have taken from the pins
    trk = (wake && mode === pins[3:2]) ? ~hold : 1'b0;

    // Test controls
    aten = wake ? test_en : 1'b0;
    tst1 = (mode == 2'b01) ? test_en : 1'b0;
    tst4 = (mode == 2'b10) ? test_en : 1'b0;
    asel = aten ? atest_sel : 1'b0;
    return {det1, amp1, det4, amp4, en23, wake, sel4, trk, tst1, tst4, aten, asel, en_bias, en_lna};
  endfunction

  function automatic string output_names();
    return "det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna";
  endfunction

endpackage

`default_nettype wire
