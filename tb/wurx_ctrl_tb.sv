// Self-checking testbench of wurx_ctrl against its reference model.
`timescale 1ns/10ps
`default_nettype none

module wurx_ctrl_tb;
  import wurx_ctrl_ref_pkg::*;

  logic [1:0]  mode;
  logic        test_en, atest_sel, hold, rst_n;
  wire  [13:0] out;
  wire         aten = out[3];
  wire         asel = out[2];

  wurx_ctrl_dut dut (.mode(mode), .test_en(test_en), .atest_sel(atest_sel), .hold(hold), .rst_n(rst_n),
                     .out(out));

  latched_t  model;
  int        checks = 0;
  int        failures = 0;
  // Coverage over {mode, test_en, atest_sel}, with mode and test_en as latched and atest_sel as the pin
  bit [15:0] tracked;          // seen while tracking
  bit [15:0] changed_in_hold;  // pin states set by a change during hold
  bit [15:0] atest_in_hold;    // seen during hold just after atest_sel moved
  bit [15:0] reset_from;       // cleared by rst_n

  function automatic pins_t pins_now();
    return {mode, test_en, atest_sel};
  endfunction

  // CHECK AGAINST THE MODEL
  // Every output is compared after each change, with x and z counting as wrong. In hold, asel must also equal
  // atest_sel whenever aten is high, a second test that does not rely on the model.
  task automatic check(string what);
    logic [13:0] expected;
    #5;
    model = next_state(model, pins_now(), hold, rst_n);
    expected = outputs(model, pins_now(), hold);
    checks++;
    if (rst_n === 1'b1 && hold === 1'b0) tracked[{model, atest_sel}] = 1;
    if (out !== expected || (rst_n === 1'b1 && hold === 1'b1 && aten === 1'b1 && asel !== atest_sel)) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t (%s) mode=%b test_en=%b atest_sel=%b hold=%b rst_n=%b\n  %s\n  got  %b\n  want %b",
                 $time, what, mode, test_en, atest_sel, hold, rst_n, output_names(), out, expected);
    end
  endtask

  // STIMULUS
  // Each task changes one group of inputs. The pins are never changed together with hold, because they are
  // constrained to be stable around its rising edge.
  task automatic set_pins(pins_t state, string what = "pins");
    logic moved_in_hold, atest_moved;
    moved_in_hold = rst_n === 1'b1 && hold === 1'b1 && state != pins_now();
    atest_moved = state[0] != atest_sel;
    if (moved_in_hold) changed_in_hold[state] = 1;
    {mode, test_en, atest_sel} = state;
    check(what);
    if (moved_in_hold && atest_moved) atest_in_hold[{model, atest_sel}] = 1;
  endtask

  task automatic set_hold(logic level);
    hold = level;
    check(level ? "hold rises" : "hold falls");
  endtask

  task automatic set_reset(logic level);
    if (level === 1'b0 && rst_n === 1'b1) reset_from[{model, atest_sel}] = 1;
    rst_n = level;
    check(level ? "rst_n rises" : "rst_n falls");
  endtask

  initial begin
    pins_t a, b;
    int unsigned seed;

    // POWER-UP
    {mode, test_en, atest_sel} = '0;
    hold = 1'b0;
    rst_n = 1'b0;
    model = RESET_STATE;
    check("power-up reset");
    set_reset(1'b1);

    // EVERY STATE HELD AND CHANGED DURING HOLD TO EVERY OTHER
    for (int i = 0; i < 16; i++) begin
      for (int j = 0; j < 16; j++) begin
        a = pins_t'(i);
        b = pins_t'(j);
        set_pins(a, "track A");
        set_hold(1'b1);
        set_pins(b, "B during hold");
        set_pins(~b, "not B during hold");
        set_pins(b, "B again during hold");
        set_hold(1'b0);
        set_hold(1'b1);
        set_hold(1'b0);
      end
    end

    // RESET IN EVERY STATE, WITH HOLD LOW AND HIGH
    for (int i = 0; i < 16; i++) begin
      for (int h = 0; h < 2; h++) begin
        a = pins_t'(i);
        set_pins(a, "track before reset");
        if (h) set_hold(1'b1);
        set_reset(1'b0);
        set_pins(pins_t'(15 - i), "pins during reset");
        set_hold(~hold);
        set_hold(~hold);
        set_pins(a, "pins back during reset");
        set_reset(1'b1);
        if (hold) set_hold(1'b0);
      end
    end

    // RANDOM WALK WITH A FIXED SEED
    seed = 32'd20240611;
    for (int k = 0; k < 4000; k++) begin
      case ($urandom(seed) % 6)
        0, 1: set_pins(pins_t'($urandom(seed) % 16), "random pins");
        2, 3: set_hold(~hold);
        4:    set_reset(($urandom(seed) % 4) != 0);
        5:    check("no change");
      endcase
      seed = seed + 1;
    end

    // COVERAGE
    if (tracked != 16'hffff || changed_in_hold != 16'hffff || atest_in_hold != 16'hffff || reset_from != 16'hffff)
    begin
      $display("FAIL coverage, tracked %h, changed in hold %h, atest_sel moved in hold %h, reset from %h",
               tracked, changed_in_hold, atest_in_hold, reset_from);
      failures++;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
