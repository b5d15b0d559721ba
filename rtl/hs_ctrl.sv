// Haulshield slice controller.
// Each 1 us window (16 CLK cycles) the bleed, reference and divider rings are
// counted by pairs of ripple counters that take turns, so no ring edge goes
// uncounted. After reset we run one window with all units on, five windows of
// successive approximation and then track, one slice per window on a large
// count error and half a slice on a small one, while the count comparisons
// below decide the alarm request for the always-on flop. The reset comes from
// hs_alarm on VDD, which holds it until VDDA is up and releases it on a CLK
// rising edge, so it needs no synchronizer here.

module hs_ctrl #(
  parameter int DEADBAND = 2,
  parameter int REF_FLOOR = 16,
  parameter int REF_CEILING = 127,
  parameter int WATCHDOG_LIMIT = 2047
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

  localparam logic [10:0] COUNT_FULL = 11'd1023;
  localparam logic [6:0] CODE_TOP = 7'd65;
  localparam logic [6:0] SAR_TOP = 7'd62;
  // Window timing
  logic [3:0] cycle;
  logic [2:0] window;
  logic       sel;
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
      cycle  <= 4'd0;
      window <= 3'd0;
      sel    <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (toggle) sel <= ~sel;
      if (read && window != 3'd7) window <= window + 3'd1;
    end

  // Ring counter pairs
  logic       ring_sel_b, ring_sel_r, ring_sel_d;
  logic [9:0] count_b0, count_b1, count_r0, count_r1, count_d0, count_d1;
  logic [1:0] clear_b, clear_r, clear_d;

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

  // Watchdog in the bleed domain
  logic watchdog_trip;
  logic [1:0] watchdog_sync;

  // A stopped or slowed CLK stops the clear pulses, so the count runs on.
  hs_ctrl_watchdog #(.LIMIT(WATCHDOG_LIMIT)) u_watchdog (
    .ck(ck_bleed), .arst_n(rst_n), .clear(|clear_b), .trip(watchdog_trip)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) watchdog_sync <= 2'b00;
    else        watchdog_sync <= {watchdog_sync[0], watchdog_trip};

  // Comparisons
  logic floor_low, ceiling_high, saturated, target_low, capacity_low, headroom_low;
  logic at_top;

  // Wake-up windows count eight cycles, so the floor and the ceiling are halved there. The
  // reference ring runs at 35 to 62 MHz over the corners, so a count above the ceiling means a CLK
  // slowed by about three and a half times or more, which the watchdog would not see.
  assign floor_low    = sar_phase ? (reference < 11'(REF_FLOOR / 2)) : (reference < 11'(REF_FLOOR));
  assign ceiling_high = sar_phase ? (reference > 11'(REF_CEILING / 2)) : (reference > 11'(REF_CEILING));
  assign saturated = (bleed == COUNT_FULL) || (reference == COUNT_FULL) || (divider == COUNT_FULL);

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

  // Window update
  logic alarm_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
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
    end else if (read) begin
      code          <= code_next;
      en_n          <= enables(code_next);
      stepped_down  <= (window >= 3'd6) && !step_up && step_down;
      target_prev   <= (window >= 3'd1) && target_low;
      capacity_prev <= (window >= 3'd5) && capacity_low;
      headroom_prev <= (window >= 3'd6) && headroom_low;
      alarm_q       <= alarm_q || fault;
      if (window == 3'd6 && !alarm_q && !fault && !watchdog_sync[1])
        ready <= 1'b1;
      n_b <= bleed[9:0];
      n_r <= reference[9:0];
      n_d <= divider[9:0];
    end

  // Both sources are sticky flops, so the OR cannot glitch. The reset gates it
  // too, because a flop can show a one while VDDA ramps, and a static gate
  // holds alarm_set low from the first few hundred millivolts of VDDA.
  assign alarm_set = (alarm_q | watchdog_trip) & rst_n;

endmodule


// Two 10-bit ripple counters of one ring, taking turns under the synchronized
// window select.
module hs_ctrl_ring (
  input  logic       ck,
  input  logic       arst_n,
  input  logic       sel,
  input  logic [1:0] clear,
  output logic       ring_sel,
  output logic [9:0] count0,
  output logic [9:0] count1
);

  logic sel_meta;

  always_ff @(posedge ck or negedge arst_n)
    if (!arst_n) {ring_sel, sel_meta} <= 2'b00;
    else         {ring_sel, sel_meta} <= {sel_meta, sel};

  hs_ctrl_ripple u_count0 (.ck, .arst_n, .enable(!ring_sel), .clear(clear[0]), .count(count0));
  hs_ctrl_ripple u_count1 (.ck, .arst_n, .enable(ring_sel),  .clear(clear[1]), .count(count1));

endmodule


// Ripple counter behind a latch clock gate, holding at 1023.
module hs_ctrl_ripple (
  input  logic       ck,
  input  logic       arst_n,
  input  logic       enable,
  input  logic       clear,
  output logic [9:0] count
);

  logic gate_open, gated_ck, clear_n;

  assign clear_n = arst_n & ~clear;

  // Clock gate
  always_latch
    if (!arst_n)  gate_open = 1'b0;
    else if (!ck) gate_open = enable && !(&count);

  assign gated_ck = ck & gate_open;

  always_ff @(posedge gated_ck or negedge clear_n)
    if (!clear_n) count[0] <= 1'b0;
    else          count[0] <= ~count[0];

  for (genvar i = 1; i < 10; i++) begin : g_stage
    always_ff @(negedge count[i-1] or negedge clear_n)
      if (!clear_n) count[i] <= 1'b0;
      else          count[i] <= ~count[i];
  end

endmodule


// Counts bleed edges since the idle bleed counter was last cleared, which
// happens once per select change while CLK runs.
module hs_ctrl_watchdog #(
  parameter int LIMIT = 2047
) (
  input  logic ck,
  input  logic arst_n,
  input  logic clear,
  output logic trip
);

  localparam int BITS = $clog2(LIMIT + 1);

  logic          clear_n;
  logic [BITS:0] edges;

  assign clear_n = arst_n & ~clear;

  always_ff @(posedge ck or negedge clear_n)
    if (!clear_n) edges[0] <= 1'b0;
    else          edges[0] <= ~edges[0];

  for (genvar i = 1; i <= BITS; i++) begin : g_stage
    always_ff @(negedge edges[i-1] or negedge clear_n)
      if (!clear_n) edges[i] <= 1'b0;
      else          edges[i] <= ~edges[i];
  end

  always_ff @(posedge ck or negedge arst_n)
    if (!arst_n)                        trip <= 1'b0;
    else if (edges >= (BITS+1)'(LIMIT)) trip <= 1'b1;

endmodule

