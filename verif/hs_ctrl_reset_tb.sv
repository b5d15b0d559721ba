// Reset test: no output of hs_ctrl or hs_alarm may be unknown after reset.
`timescale 1ns/1ps

module hs_ctrl_reset_tb;

  logic        clk = 1'b0, rst_n, pd, sleep, ctrl_rst_n;
  logic        ck_bleed = 1'b0, ck_ref = 1'b0, ck_div = 1'b0;
  logic [32:0] en_n;
  logic [6:0]  code;
  logic [9:0]  n_b, n_r, n_d;
  logic        ready, alarm_set, alarm;

  // VDDA follows PD after a few ns, as the header makes it.
  logic vdda_up;

  always @(pd) vdda_up <= #5 !pd;

  assign sleep = pd | !vdda_up;

  // GATES checks the synthesized netlists instead of the RTL.
`ifdef GATES
  hs_ctrl_gates dut (
`else
  hs_ctrl dut (
`endif
    .clk, .rst_n(ctrl_rst_n), .ck_bleed, .ck_ref, .ck_div,
    .en_n, .ready, .code, .alarm_set, .n_b, .n_r, .n_d
  );

`ifdef GATES
  hs_alarm_gates u_alarm (
`else
  hs_alarm u_alarm (
`endif
    .clk, .rst_n, .sleep, .set(alarm_set), .ctrl_rst_n, .alarm
  );

  always #31.25 clk = ~clk;
  always #5.1   ck_bleed = ~ck_bleed;
  always #5.0   ck_ref = ~ck_ref;
  always #4.3   ck_div = ~ck_div;

  // Unknown or floating bits over all outputs
  function automatic int unknown_bits();
    logic [73:0] all;
    int n;
    all = {en_n, ready, code, alarm_set, n_b, n_r, n_d, alarm, ctrl_rst_n};
    n = 0;
    foreach (all[i])
      if (all[i] === 1'bx || all[i] === 1'bz) n++;
    return n;
  endfunction

  int in_reset, in_pd, running;

  initial begin
    // Inputs stay unknown for a while, as they are at power-up.
    #100;
    rst_n = 1'b0;
    pd = 1'b1;
    #200;
    in_reset = unknown_bits();

    rst_n = 1'b1;
    #200;
    in_pd = unknown_bits();

    pd = 1'b0;
    #3000;
    running = unknown_bits();

    $display("unknown bits: %0d in reset, %0d in PD, %0d running", in_reset, in_pd, running);
    $display("unknown_outputs = %0d", in_reset + in_pd + running);
    if (in_reset + in_pd + running == 0) $display("PASS reset: every output known");
    else                                 $display("FAIL reset: unknown outputs");
    $finish;
  end

endmodule
