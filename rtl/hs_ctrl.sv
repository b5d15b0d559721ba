// Haulshield slice controller.
// Each 1 us window (16 CLK cycles) the bleed, reference and divider rings are
// counted by pairs of ripple counters that take turns, so no ring edge goes
// uncounted. After reset we run every unit for half a window and then a
// five-window search that decides on where the rail is going (a search
// window counts in two halves, so its slope is known), then track, and search
// again from the present code when a load step leaves a large count error.
// The tracking windows after a search count in halves too, for as long as they
// step, so that tracking and READY see where the rail is going after the
// search's last step. READY is high only while the counts put V_AES in band.
// The count
// comparisons decide the alarm request for the always-on flop. The reset comes
// from hs_alarm on VDD, which holds it until VDDA is up and releases it on a
// CLK rising edge, so it needs no synchronizer here. Each ring clocks one flop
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
// comparisons, the search, tracking, READY and the alarm request.
module hs_ctrl_window #(
  parameter int DEADBAND = 2,
  parameter int REF_FLOOR = 16,
  parameter int REF_CEILING = 127,
  parameter int BAND_IN = 3,
  parameter int BAND_OUT = 4,
  parameter int REF_SLOW = 50,
  parameter int SLOPE_MAX = 3,
  parameter int REACQUIRE = 8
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
  localparam logic [6:0] SEARCH_START = 7'd32;
  localparam logic [6:0] REACQUIRE_JUMP = 7'd16;

  // Window timing
  // Window 0 starts at cycle 8 after reset, so every unit charges V_AES for
  // half a window. A whole window there lifted V_AES to 1.1 to 1.3 V, and the
  // search's first decisions then read a rail still falling from it; the half
  // window also brings READY's first two chances, the ends of windows 6 and 7,
  // within 8 us of PD.
  // A search window counts in two halves, [13, 5) and [5, 13) in cycles, so
  // that the rail's slope is known, and so does a tracking window after a
  // search up to the first that takes no step (fresh); any other tracking
  // window counts all sixteen.
  logic [3:0] cycle;
  logic [2:0] window;
  logic       searching;
  logic       fresh;
  logic       half_phase;
  logic       toggle;
  logic       read;
  logic       read_half;
  logic       clear_slot;

  assign half_phase = (window == 3'd0) || searching || fresh;
  assign toggle     = (cycle == 4'd12) || (half_phase && cycle == 4'd4);
  assign clear_slot = (cycle == 4'd10) || (half_phase && cycle == 4'd2);
  assign read       = (cycle == 4'd15);
  assign read_half  = half_phase && (cycle == 4'd7);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= 4'd8;
      sel   <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (toggle) sel <= ~sel;
    end

  // Once-per-window clock, and the first-half read of a search window
  logic window_clk, half_clk;

  hs_ctrl_clock_gate u_window_gate (.clk, .enable(read), .gated_clk(window_clk));
  hs_ctrl_clock_gate u_half_gate (.clk, .enable(read_half), .gated_clk(half_clk));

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

  // Clear the idle counter of each ring one cycle before it starts again,
  // acknowledged or not. A ring that has not taken the select six cycles after
  // it turned has stopped, so the counter has no edges to lose, and a counter
  // left uncleared would add its old count to the next interval.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clear_b <= 2'b00;
      clear_r <= 2'b00;
      clear_d <= 2'b00;
    end else begin
      clear_b <= clear_slot ? (sel ? 2'b01 : 2'b10) : 2'b00;
      clear_r <= clear_slot ? (sel ? 2'b01 : 2'b10) : 2'b00;
      clear_d <= clear_slot ? (sel ? 2'b01 : 2'b10) : 2'b00;
    end

  // Counts of the interval that just closed, widened for the sums below. A
  // ring without an acknowledge reads as zero: below about 0.6 V of V_AES the
  // bleed ring's level shifter stops, and zero then asks for more current.
  logic [10:0] bleed, reference, divider;
  logic        bleed_ok;

  assign bleed_ok  = (ack[0] == sel);
  assign bleed     = bleed_ok ? {1'b0, sel ? count_b0 : count_b1} : 11'd0;
  assign reference = (ack[1] == sel) ? {1'b0, sel ? count_r0 : count_r1} : 11'd0;
  assign divider   = (ack[2] == sel) ? {1'b0, sel ? count_d0 : count_d1} : 11'd0;

  // Counts of the first half of a window that counts in halves
  logic [9:0] n_first, r_first, d_first;
  logic       first_ok;

  always_ff @(posedge half_clk or negedge rst_n)
    if (!rst_n) begin
      n_first  <= 10'd0;
      r_first  <= 10'd0;
      d_first  <= 10'd0;
      first_ok <= 1'b0;
    end else begin
      n_first  <= bleed[9:0];
      r_first  <= reference[9:0];
      d_first  <= divider[9:0];
      first_ok <= bleed_ok;
    end

  // Counts of the window. A fresh window adds its two halves, so that tracking
  // and the checks see whole windows from window 6 on.
  logic [10:0] b_count, r_count, d_count;

  assign b_count = bleed + (fresh ? 11'(n_first) : 11'd0);
  assign r_count = reference + (fresh ? 11'(r_first) : 11'd0);
  assign d_count = divider + (fresh ? 11'(d_first) : 11'd0);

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

  // Search windows count eight cycles, so the floor and the ceiling are halved there. The
  // reference ring runs at 35 to 62 MHz over the corners, so a count above the ceiling means a CLK
  // slowed by about three and a half times or more, which the watchdog would not see.
  assign floor_low    = (half_phase && !fresh) ? (reference < 11'(REF_FLOOR / 2)) : (r_count < 11'(REF_FLOOR));
  assign ceiling_high = (half_phase && !fresh) ? (reference > 11'(REF_CEILING / 2)) : (r_count > 11'(REF_CEILING));
  assign saturated = bleed[9] || reference[9] || divider[9];

  assign at_top = (code == CODE_TOP);

  logic stepped_down;
  logic target_prev, capacity_prev, headroom_prev;

  assign target_low   = (d_count < r_count);
  assign capacity_low = at_top && (b_count < r_count);

  // A load that stops lifts V_AES above VDIV for several windows while we step
  // down or search, so the headroom check waits then while the target itself
  // has headroom.
  assign headroom_low = (b_count > d_count) && !(d_count > r_count && (stepped_down || searching));

  // V_AES has settled by window 6, so that window alone decides headroom and
  // READY cannot rise ahead of it. Tracking then asks for two windows in a row.
  logic fault;

  assign fault = (window >= 3'd1) && (floor_low || ceiling_high || saturated || (target_low && target_prev))
              || (window >= 3'd5) && capacity_low && capacity_prev
              || (window == 3'd6) && headroom_low
              || (window == 3'd7) && headroom_low && headroom_prev;

  // Errors in counts, signed
  // The search judges where the rail is going: the second half's level plus
  // three eighths of the change from the first half, scaled by eight to stay
  // in integers. Three eighths is just below the value for the fastest rail
  // (0.38 at ff_hot under load), so the prediction never reads a step too far.
  // Tracking adds a quarter of the change from the last window to its error
  // the same way. A window after a step still holds part of it, so a larger
  // share reads the step's own settling as error and steps a whole slice too
  // far at ff_hot. The re-acquisition bound keeps half the change. A count
  // that read as zero gives no trend.
  // A fresh window judges where the rail is going as the search does: its
  // whole-window error plus 1.75 times the change of its half counts (the
  // second half's level, plus three eighths of the change over the half-window
  // spacing), which is 4 error + 7 slope in the four-fold scale. Its count
  // holds the settling of the step before it, so the window after it has no
  // trend.
  logic signed [13:0] error, trend, error_2x, error_4x, half_change, slope, search_8x, fresh_change;
  logic               last_ok, was_fresh;

  assign error       = $signed({3'b000, b_count}) - $signed({3'b000, r_count});
  assign trend       = (fresh || was_fresh || !last_ok || !bleed_ok) ? 14'sd0
                     : $signed({3'b000, bleed}) - $signed({4'b0000, n_b});
  assign error_2x    = (error <<< 1) + trend;
  assign error_4x    = (error <<< 2) + (fresh ? fresh_change : trend);
  assign half_change = $signed({4'b0000, bleed[9:0]}) - $signed({4'b0000, n_first});
  assign slope       = (first_ok && bleed_ok) ? half_change : 14'sd0;
  assign fresh_change = (slope <<< 3) - slope;
  assign search_8x   = (error <<< 3) + slope + (slope <<< 1);

  function automatic logic signed [13:0] magnitude(input logic signed [13:0] value);
    return (value < 0) ? -value : value;
  endfunction

  // Re-acquisition steps in half slices, after a jump of 16 towards the error.
  // A jump down follows a load that stopped, and with the bleed and a light
  // load the rail's tau is 0.7 to 1 us, where the gain of the change is 1.0 to
  // 1.5, so three eighths read a falling rail as high and stepped on down to
  // code 0. Such a search adds the whole change from the first half to the
  // second (a gain of 1), which is still below the gain there.
  logic       reacquiring;
  logic       lighter;
  logic [2:0] step_index;
  logic [6:0] step;

  always_comb
    case (step_index)
      3'd0:    step = 7'd12;
      3'd1:    step = 7'd8;
      3'd2:    step = 7'd4;
      3'd3:    step = 7'd2;
      default: step = 7'd1;
    endcase

  function automatic logic [6:0] moved(input logic [6:0] value, input logic up, input logic [6:0] size);
    if (up) return (value > CODE_TOP - size) ? CODE_TOP : value + size;
    else    return (value < size) ? 7'd0 : value - size;
  endfunction

  // Tracking: a whole slice beyond twice the deadband, unless the last step
  // taken went the other way, and half a slice beyond the deadband, both on
  // the error with a quarter of the trend. A fresh window and the one after it
  // (settling) take half a slice at most: the search leaves the code within
  // about a half slice of the need, and the count there still holds the last
  // step's settling, which at tt with 1.32 V read 5 counts low a window after
  // the search and took a whole slice where a half was due.
  logic [1:0] last_step;
  logic       step_up, step_down, slice_up, slice_down, settling;
  logic       big_error, big_prev, reacquire, in_band, out_band, steady, whole_step;

  assign settling   = fresh || was_fresh;

  assign step_up    = (error_4x < -14'sd4 * DEADBAND) && (code != CODE_TOP);
  assign step_down  = (error_4x > 14'sd4 * DEADBAND) && (code != 7'd0);
  assign slice_up   = (error_4x < -14'sd8 * DEADBAND) && (code < CODE_TOP - 7'd1) && (last_step != 2'b10) && !settling;
  assign slice_down = (error_4x > 14'sd8 * DEADBAND) && (code > 7'd1) && (last_step != 2'b01) && !settling;

  // A count error beyond the bound in two tracking windows, level and trend
  // alike, with the rail not already moving back, starts a new search from the
  // present code, but never at the top, where the capacity check decides. An
  // error of three times the bound, as a load that stops or starts gives,
  // needs one window.
  logic returning;

  assign returning = (error < 0) ? (trend > 0) : (trend < 0);
  assign big_error = (magnitude(error) > REACQUIRE) && (magnitude(error_2x) > 2 * REACQUIRE) && !returning;
  assign reacquire = (window >= 3'd6) && !searching && big_error
                   && (big_prev || magnitude(error) > 3 * REACQUIRE) && (code != CODE_TOP);

  // A load that starts or stops in the middle of a re-acquisition leaves the
  // last small steps far from the need. An error of more than 12 counts in a
  // half window, with the rail not moving back, then starts it again.
  logic search_restart;

  assign search_restart = searching && reacquiring && (step_index >= 3'd2)
                        && (magnitude(error) > REACQUIRE + REACQUIRE / 2) && !returning && (code != CODE_TOP);

  // READY's band is three counts, 31 mV at ff_hot, which with half the load
  // ripple keeps V_AES in band. A count is worth less where the rings run
  // slower, 7.7 mV at tt and 7.3 mV at ss_cold, so below REF_SLOW reference
  // counts (47 to 48 at tt, 39 to 40 at ss_cold, 52 at ff_hot) the band is one
  // count wider, about 30 mV in and 38 mV out at each corner. In a fresh window
  // the rail may still follow the step before it, so the level that its halves
  // point to, the whole-window error plus the change from the first half to
  // the second, must be in band as well.
  logic signed [13:0] error_end, band_in, band_out;
  logic               slow_rings;

  assign slow_rings = (r_count < 11'(REF_SLOW));
  assign band_in    = slow_rings ? 14'(BAND_IN + 1) : 14'(BAND_IN);
  assign band_out   = slow_rings ? 14'(BAND_OUT + 1) : 14'(BAND_OUT);
  assign error_end = error + half_change;
  assign steady    = fresh ? (magnitude(error_end) <= band_in) : (magnitude(trend) <= SLOPE_MAX);
  assign in_band   = (magnitude(error) <= band_in) && steady;
  assign out_band  = (magnitude(error) > band_out);

  // A whole-slice step means the rail is far from its target, so READY falls.
  assign whole_step = step_up ? slice_up : (step_down && slice_down);

  // Wake-up search: successive approximation of the units from 16 down to 1,
  // a unit kept while the rail is going to at most the target. The last
  // decision also rounds to the nearest half slice: the code stays, or moves
  // one half slice up, or one or two down, by the predicted error at the last
  // trial in steps of 12, about a half slice at ff_hot in the eight-fold
  // half-window scale, so that the result lands inside READY's band.
  logic [5:0] trial_units, kept_units;

  assign trial_units = 6'd16 >> step_index;
  assign kept_units  = (search_8x <= 0) ? code[6:1] : (code[6:1] & ~trial_units);

  // Next code
  logic [6:0] code_next;

  always_comb begin
    code_next = code;
    if (window == 3'd0)
      code_next = SEARCH_START;
    else if (search_restart)
      code_next = moved(code, error < 0, REACQUIRE_JUMP);
    else if (searching && !reacquiring)
      code_next = (step_index != 3'd4) ? {kept_units | (trial_units >> 1), 1'b0}
                : (search_8x <= -14'sd6) ? code + 7'd1
                : (search_8x <= 14'sd6)  ? code
                : (search_8x <= 14'sd18) ? code - 7'd1
                : code - 7'd2;
    else if (searching)
      code_next = moved(code, lighter ? (error + slope <= 0) : (search_8x <= 0), step);
    else if (reacquire)
      code_next = moved(code, error < 0, REACQUIRE_JUMP);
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
      searching     <= 1'b0;
      reacquiring   <= 1'b0;
      lighter       <= 1'b0;
      step_index    <= 3'd0;
      fresh         <= 1'b0;
      last_ok       <= 1'b0;
      was_fresh     <= 1'b0;
      last_step     <= 2'b00;
      big_prev      <= 1'b0;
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
      stepped_down  <= (window >= 3'd6) && !searching && !reacquire && !step_up && step_down;
      target_prev   <= (window >= 3'd1) && target_low;
      capacity_prev <= (window >= 3'd5) && capacity_low;
      headroom_prev <= (window >= 3'd6) && headroom_low;
      alarm_q       <= alarm_q || fault;
      n_b <= b_count[9:0];
      last_ok <= bleed_ok;
      was_fresh <= fresh;
      n_r <= r_count[9:0];
      n_d <= d_count[9:0];

      // search and tracking state
      if (window == 3'd0 || reacquire || search_restart) begin
        searching   <= 1'b1;
        reacquiring <= reacquire || search_restart;
        lighter     <= (reacquire || search_restart) && !(error < 0);
        step_index  <= 3'd0;
        fresh       <= 1'b0;
        big_prev    <= 1'b0;
        last_step   <= 2'b00;
      end else if (searching) begin
        step_index <= step_index + 3'd1;
        if (step_index == 3'd4) begin
          searching <= 1'b0;
          fresh     <= 1'b1;
        end
      end else begin
        fresh     <= fresh && (step_up || step_down);
        big_prev  <= big_error;
        if (step_up || step_down) last_step <= step_up ? 2'b01 : 2'b10;
      end

      // READY only with the counts in band, every check decided and no alarm
      if (searching || reacquire || whole_step || alarm_q || fault || window < 3'd6)
        ready <= 1'b0;
      else if (in_band)
        ready <= 1'b1;
      else if (out_band)
        ready <= 1'b0;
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
