// hs_ctrl and its alarm flop for ngspice d_cosim, one vector each way.
`timescale 1ns/1ps

// The ivlng shim keeps each port in 32-bit words, so dout leaves in three
// slices, most significant first. The A-device still lists dout[71] down to
// dout[0] as one run of 72 nodes.
module hs_ctrl_cosim (
  input  logic [13:0] din,
  output logic [7:0]  dout_high,
  output logic [31:0] dout_middle,
  output logic [31:0] dout_low
);

  logic        clk, rst_n, sleep, ck_bleed, ck_ref, ck_div, settle;
  logic [6:0]  settle_code;
  logic [32:0] en_n;
  logic [6:0]  code;
  logic [9:0]  n_b, n_r, n_d;
  logic        ctrl_rst_n, ready, alarm_set, alarm;

  // sleep is hs_core's SLEEP: PD high, or VDDA not up yet. A deck whose PD
  // stays low from the start may feed PD instead.
  assign {settle_code, settle, ck_div, ck_ref, ck_bleed, sleep, rst_n, clk} = din;

  hs_alarm u_alarm (.clk, .rst_n, .sleep, .set(alarm_set), .ctrl_rst_n, .alarm);

  hs_ctrl u_ctrl (
    .clk, .rst_n(ctrl_rst_n), .ck_bleed, .ck_ref, .ck_div,
    .en_n, .ready, .code, .alarm_set, .n_b, .n_r, .n_d
  );

  // Settled start. With settle high when hs_alarm releases the controller's
  // reset, we put it straight into tracking (past window 6, READY high, no
  // trend from the empty last count, a whole first window) at settle_code, one
  // CLK falling edge after that release. Until then the slices
  // see settle_code too, not the reset state with every unit on, which would
  // lift V_AES by tenths of a volt. The bench must start V_AES from .ic to
  // match the code.
  function automatic logic [32:0] enables(input logic [6:0] value);
    for (int i = 0; i < 32; i++)
      enables[i] = !(i < value[6:1]);
    enables[32] = !value[0];
  endfunction

  logic settle_pending = 1'b1;

  initial forever begin
    @(posedge ctrl_rst_n);
    if (settle === 1'b1) begin
      @(negedge clk);
      u_ctrl.u_window.window = 3'd7;
      u_ctrl.u_window.cycle  = 4'd0;
      u_ctrl.u_window.ready  = 1'b1;
      u_ctrl.u_window.fresh  = 1'b1;
      u_ctrl.u_window.code   = settle_code;
      u_ctrl.u_window.en_n   = enables(settle_code);
      $display("hs_ctrl_cosim: settled start at code %0d, t = %0t", settle_code, $realtime);
    end
    settle_pending = 1'b0;
  end

  // One line a window in the run log: the counts that the window's update used, and its outcome
  always @(posedge u_ctrl.u_window.window_clk)
    if (ctrl_rst_n)
      $strobe("hs_ctrl_cosim: window at %0t ns: n_b %0d (first half %0d), n_r %0d, n_d %0d; code %0d, ready %0b, alarm %0b",
              $realtime, u_ctrl.u_window.n_b, u_ctrl.u_window.n_first, n_r, n_d, code, ready, alarm);

  logic [71:0] dout;

  assign dout = {n_d, n_r, n_b, alarm, code, ready,
                 (settle === 1'b1 && settle_pending) ? enables(settle_code) : en_n};
  assign {dout_high, dout_middle, dout_low} = dout;

endmodule
