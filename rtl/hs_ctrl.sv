// Haulshield slice controller.
// Each 1 us window (16 CLK cycles) the bleed, reference and divider rings are
// counted by pairs of ripple counters that take turns, so no ring edge goes
// uncounted. After reset we run one window with all units on, five windows of
// successive approximation and then track, one slice per window on a large
// count error and half a slice on a small one, while the count comparisons
// decide the alarm request for the always-on flop. The reset comes from
// hs_alarm on VDD, which holds it until VDDA is up and releases it on a CLK
// rising edge, so it needs no synchronizer here. Each ring clocks one flop
// besides its active counter, and the registers that change once per window
// sit behind the kit's clock gate.

module hs_ctrl #(
  parameter int DEADBAND = 2,
  parameter int REF_FLOOR = 16,
  parameter int REF_CEILING = 127
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ck_bleed,
  input  logic        ck_ref,
  input  logic        ck_div,
  output logic [32:0] en_n,
  output logic        ready,
  output logic [6:0]  code,
  output logic        alarm_set,
  output logic [9:0]  n_b,
  output logic [9:0]  n_r,
  output logic [9:0]  n_d
);

  logic       sel;
  logic       ring_sel_b, ring_sel_r, ring_sel_d;
  logic [1:0] clear_b, clear_r, clear_d;
  logic [9:0] count_b0, count_b1, count_r0, count_r1, count_d0, count_d1;

  hs_ctrl_ring u_ring_b (
    .ck(ck_bleed), .arst_n(rst_n), .sel, .clear(clear_b),
    .ring_sel(ring_sel_b), .count0(count_b0), .count1(count_b1)
  );

  hs_ctrl_ring u_ring_r (
    .ck(ck_ref), .arst_n(rst_n), .sel, .clear(clear_r),
    .ring_sel(ring_sel_r), .count0(count_r0), .count1(count_r1)
  );

  hs_ctrl_ring u_ring_d (
    .ck(ck_div), .arst_n(rst_n), .sel, .clear(clear_d),
    .ring_sel(ring_sel_d), .count0(count_d0), .count1(count_d1)
  );

  hs_ctrl_window #(.DEADBAND(DEADBAND), .REF_FLOOR(REF_FLOOR), .REF_CEILING(REF_CEILING)) u_window (
    .clk, .rst_n, .ring_sel_b, .ring_sel_r, .ring_sel_d,
    .count_b0, .count_b1, .count_r0, .count_r1, .count_d0, .count_d1,
    .sel, .clear_b, .clear_r, .clear_d,
    .en_n, .ready, .code, .alarm_set, .n_b, .n_r, .n_d
  );

endmodule


// Everything on CLK: window timing, the reads of the idle counters, the
// comparisons, the wake-up search, tracking and the alarm request.
module hs_ctrl_window #(
  parameter int DEADBAND = 2,
  parameter int REF_FLOOR = 16,
  parameter int REF_CEILING = 127
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ring_sel_b,
  input  logic        ring_sel_r,
  input  logic        ring_sel_d,
  input  logic [9:0]  count_b0,
  input  logic [9:0]  count_b1,
  input  logic [9:0]  count_r0,
  input  logic [9:0]  count_r1,
  input  logic [9:0]  count_d0,
  input  logic [9:0]  count_d1,
  output logic        sel,
  output logic [1:0]  clear_b,
  output logic [1:0]  clear_r,
  output logic [1:0]  clear_d,
  output logic [32:0] en_n,
  output logic        ready,
  output logic [6:0]  code,
  output logic        alarm_set,
  output logic [9:0]  n_b,
  output logic [9:0]  n_r,
  output logic [9:0]  n_d
);

  localparam logic [6:0] CODE_TOP = 7'd65;
  localparam logic [6:0] SAR_TOP = 7'd62;

  // Window timing
  logic [3:0] cycle;
  logic [2:0] window;
  logic       sar_phase;
  logic       toggle;
  logic       read;
  logic       clear_slot;

  assign sar_phase  = (window <= 3'd5);
  assign toggle     = (cycle == 4'd12) || (sar_phase && cycle == 4'd4);
  assign clear_slot = (cycle == 4'd10) || (sar_phase && cycle == 4'd2);
  assign read       = (cycle == 4'd15);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= 4'd0;
      sel   <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (toggle) sel <= ~sel;
    end

  // Once-per-window clock
  logic window_clk;

  hs_ctrl_clock_gate u_window_gate (.clk, .enable(read), .gated_clk(window_clk));

  // Select acknowledge
  logic [2:0] ack_meta, ack;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ack_meta <= 3'b000;
      ack      <= 3'b000;
    end else begin
      ack_meta <= {ring_sel_d, ring_sel_r, ring_sel_b};
      ack      <= ack_meta;
    end

  // Clear the idle counter of each ring one cycle before it starts again. A
  // ring whose acknowledge is missing keeps its counter, which then reads as
  // zero anyway.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clear_b <= 2'b00;
      clear_r <= 2'b00;
      clear_d <= 2'b00;
    end else begin
      clear_b <= (clear_slot && ack[0] == sel) ? (sel ? 2'b01 : 2'b10) : 2'b00;
      clear_r <= (clear_slot && ack[1] == sel) ? (sel ? 2'b01 : 2'b10) : 2'b00;
      clear_d <= (clear_slot && ack[2] == sel) ? (sel ? 2'b01 : 2'b10) : 2'b00;
    end

  // Counts of the interval that just closed, widened for the sums below
  logic [10:0] bleed, reference, divider;

  assign bleed     = (ack[0] == sel) ? {1'b0, sel ? count_b0 : count_b1} : 11'd0;
  assign reference = (ack[1] == sel) ? {1'b0, sel ? count_r0 : count_r1} : 11'd0;
  assign divider   = (ack[2] == sel) ? {1'b0, sel ? count_d0 : count_d1} : 11'd0;

  // Watchdog
  // A stopped or much slowed CLK stops the selects, so the active bleed
  // counter runs on until it stops at 512, about 5 us at the fastest ring.
  // Its top bit is a flop output and cannot glitch, so it may set the alarm
  // flop without CLK.
  logic watchdog_trip;

  assign watchdog_trip = count_b0[9] | count_b1[9];

  // Comparisons
  logic floor_low, ceiling_high, saturated, target_low, capacity_low, headroom_low;
  logic at_top;

  // Wake-up windows count eight cycles, so the floor and the ceiling are halved there. The
  // reference ring runs at 35 to 62 MHz over the corners, so a count above the ceiling means a CLK
  // slowed by about three and a half times or more, which the watchdog would not see.
  assign floor_low    = sar_phase ? (reference < 11'(REF_FLOOR / 2)) : (reference < 11'(REF_FLOOR));
  assign ceiling_high = sar_phase ? (reference > 11'(REF_CEILING / 2)) : (reference > 11'(REF_CEILING));
  assign saturated = bleed[9] || reference[9] || divider[9];

  // The highest code that the wake-up search can reach is 62, so that is the
  // top until tracking has had a window to move.
  assign at_top = (window <= 3'd6) ? (code == SAR_TOP) : (code == CODE_TOP);

  logic stepped_down;
  logic target_prev, capacity_prev, headroom_prev;

  assign target_low   = (divider < reference);
  assign capacity_low = at_top && (bleed < reference);

  // An idle accelerator lifts V_AES above VDIV for many windows while we step
  // down, so the headroom check waits while the target itself has headroom.
  assign headroom_low = (bleed > divider) && !(divider > reference && stepped_down);

  // V_AES has settled by window 6, so that window alone decides headroom and
  // READY cannot rise ahead of it. Tracking then asks for two windows in a row.
  logic fault;

  assign fault = (window >= 3'd1) && (floor_low || ceiling_high || saturated || (target_low && target_prev))
              || (window >= 3'd5) && capacity_low && capacity_prev
              || (window == 3'd6) && headroom_low
              || (window == 3'd7) && headroom_low && headroom_prev;

  // Next code
  logic [6:0] code_next;
  logic [5:0] units, trial_bit, kept;
  logic       step_up, step_down, slice_up, slice_down;

  assign units     = code[6:1];
  assign trial_bit = 6'd32 >> window;
  assign kept      = (bleed <= reference) ? units : (units & ~trial_bit);
  assign step_up   = (bleed + 11'(DEADBAND) < reference) && (code != CODE_TOP);
  assign step_down = (bleed > reference + 11'(DEADBAND)) && (code != 7'd0);

  // Whole-slice steps beyond twice the deadband, half a slice at the limits
  assign slice_up   = (bleed + 11'(2 * DEADBAND) < reference) && (code < CODE_TOP - 7'd1);
  assign slice_down = (bleed > reference + 11'(2 * DEADBAND)) && (code > 7'd1);

  always_comb begin
    code_next = code;
    if (window == 3'd0)
      code_next = 7'd32;
    else if (window <= 3'd5)
      code_next = {kept | (trial_bit >> 1), 1'b0};
    else if (step_up)
      code_next = code + (slice_up ? 7'd2 : 7'd1);
    else if (step_down)
      code_next = code - (slice_down ? 7'd2 : 7'd1);
  end

  // Slice enables
  function automatic logic [32:0] enables(input logic [6:0] value);
    for (int i = 0; i < 32; i++)
      enables[i] = !(i < value[6:1]);
    enables[32] = !value[0];
  endfunction

  // Window update, on the gated clock
  logic alarm_q;

  always_ff @(posedge window_clk or negedge rst_n)
    if (!rst_n) begin
      window        <= 3'd0;
      code          <= 7'd64;
      en_n          <= {1'b1, 32'h0};
      ready         <= 1'b0;
      alarm_q       <= 1'b0;
      stepped_down  <= 1'b0;
      target_prev   <= 1'b0;
      capacity_prev <= 1'b0;
      headroom_prev <= 1'b0;
      n_b           <= 10'd0;
      n_r           <= 10'd0;
      n_d           <= 10'd0;
    end else begin
      if (window != 3'd7) window <= window + 3'd1;
      code          <= code_next;
      en_n          <= enables(code_next);
      stepped_down  <= (window >= 3'd6) && !step_up && step_down;
      target_prev   <= (window >= 3'd1) && target_low;
      capacity_prev <= (window >= 3'd5) && capacity_low;
      headroom_prev <= (window >= 3'd6) && headroom_low;
      alarm_q       <= alarm_q || fault;
      if (window == 3'd6 && !alarm_q && !fault)
        ready <= 1'b1;
      n_b <= bleed[9:0];
      n_r <= reference[9:0];
      n_d <= divider[9:0];
    end

  // Every term is a flop output, so the OR makes no false rising edge. The
  // reset gates it too, because a flop can show a one while VDDA ramps, and a
  // static gate holds alarm_set low from the first few hundred millivolts of
  // VDDA.
  assign alarm_set = (alarm_q | watchdog_trip) & rst_n;

endmodule


// Two 10-bit ripple counters of one ring, taking turns under the window
// select. The select is taken on the ring's falling edge by a single flop,
// which has the low half of a ring period (5 ns at 100 MHz) to settle before
// the gates below use it, so the ring clock reaches no synchronizer pair.
// Because it changes only while the ring clock is low, a plain AND gates the
// clock without a glitch.
module hs_ctrl_ring (
  input  logic       ck,
  input  logic       arst_n,
  input  logic       sel,
  input  logic [1:0] clear,
  output logic       ring_sel,
  output logic [9:0] count0,
  output logic [9:0] count1
);

  always_ff @(negedge ck or negedge arst_n)
    if (!arst_n) ring_sel <= 1'b0;
    else         ring_sel <= sel;

  hs_ctrl_ripple u_count0 (.ck, .arst_n, .enable(!ring_sel), .clear(clear[0]), .count(count0));
  hs_ctrl_ripple u_count1 (.ck, .arst_n, .enable(ring_sel),  .clear(clear[1]), .count(count1));

endmodule


// Ripple counter that stops when its top bit sets, at 512. The top bit rises
// only after a rising ring edge, so it can cut a clock pulse short but never
// make an extra one.
module hs_ctrl_ripple (
  input  logic       ck,
  input  logic       arst_n,
  input  logic       enable,
  input  logic       clear,
  output logic [9:0] count
);

  logic gated_ck, clear_n;

  assign clear_n  = arst_n & ~clear;
  assign gated_ck = ck & enable & ~count[9];

  always_ff @(posedge gated_ck or negedge clear_n)
    if (!clear_n) count[0] <= 1'b0;
    else          count[0] <= ~count[0];

  for (genvar i = 1; i < 10; i++) begin : g_stage
    always_ff @(negedge count[i-1] or negedge clear_n)
      if (!clear_n) count[i] <= 1'b0;
      else          count[i] <= ~count[i];
  end

endmodule


// The kit's latch clock gate in synthesis, and its function in simulation.
module hs_ctrl_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic open;

  always_latch
    if (!clk) open = enable;

  assign gated_clk = clk & open;
`endif

endmodule
