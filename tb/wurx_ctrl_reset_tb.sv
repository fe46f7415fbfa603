// Reset test of wurx_ctrl, which counts the output bits that are x or z around reset.
`timescale 1ns/10ps
`default_nettype none

module wurx_ctrl_reset_tb;
  logic [1:0]  mode;
  logic        test_en, atest_sel, hold, rst_n;
  wire  [13:0] out;

  wurx_ctrl_dut dut (.mode(mode), .test_en(test_en), .atest_sel(atest_sel), .hold(hold), .rst_n(rst_n),
                     .out(out));

  int   looks = 0;
  int   unknown = 0;   // x or z output bits over all looks
  int   reported = 0;
  logic level [4] = '{1'bx, 1'bz, 1'b0, 1'b1};

  task automatic look(string what);
    int bad;
    #5;
    looks++;
    bad = 0;
    for (int i = 0; i < 14; i++) if (out[i] === 1'bx || out[i] === 1'bz) bad++;
    unknown += bad;
    if (bad && reported++ < 20)
      $display("UNKNOWN at %0t (%s) mode=%b test_en=%b atest_sel=%b hold=%b rst_n=%b out=%b",
               $time, what, mode, test_en, atest_sel, hold, rst_n, out);
  endtask

  initial begin
    // POWER-UP
    {mode, test_en, atest_sel, hold, rst_n} = 'x;
    #5;
    rst_n = 1'b0;
    look("rst_n low, all else unknown");

    // DURING RESET
    for (int n = 0; n < 1024; n++) begin
      mode[1]   = level[n % 4];
      mode[0]   = level[(n / 4) % 4];
      test_en   = level[(n / 16) % 4];
      atest_sel = level[(n / 64) % 4];
      hold      = level[(n / 256) % 4];
      look("during reset");
    end

    // RELEASE WITH HOLD HIGH AND THE PINS UNKNOWN
    {mode, test_en, atest_sel} = 'x;
    hold = 1'b1;
    look("hold high in reset, pins x");
    rst_n = 1'b1;
    look("rst_n rises, hold high, pins x");
    {mode, test_en, atest_sel} = 'z;
    look("after reset, hold high, pins z");
    for (int s = 0; s < 16; s++) begin
      {mode, test_en, atest_sel} = s[3:0];
      look("after reset, hold high, pins defined");
    end

    // RELEASE WITH HOLD LOW IN EVERY STATE
    for (int s = 0; s < 16; s++) begin
      rst_n = 1'b0;
      {mode, test_en, atest_sel, hold} = 'x;
      look("reset again, all else x");
      {mode, test_en, atest_sel} = s[3:0];
      hold = 1'b0;
      look("reset, pins defined, hold low");
      rst_n = 1'b1;
      look("rst_n rises, tracking");

      // Hold edges and reset again
      // atest_sel stays defined out of reset, because it passes to asel unlatched and an unknown on it reaches
      // asel whenever aten is high.
      hold = 1'b1;
      look("after reset, hold rises");
      {mode, test_en} = 'x;
      look("after reset, held, mode and test_en x");
      rst_n = 1'b0;
      look("reset while held, mode and test_en x");
      atest_sel = 1'bx;
      look("reset while held, pins x");
      hold = 1'bz;
      look("reset, hold floating");
      {mode, test_en, atest_sel} = s[3:0];
      hold = 1'b0;
      rst_n = 1'b1;
      look("rst_n rises again, tracking");
    end

    $display("looks = %0d", looks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule

`default_nettype wire
