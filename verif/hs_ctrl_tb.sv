// Self-checking bench of hs_ctrl with its alarm flop and a small ring plant.
`timescale 1ns/1ps

module hs_ctrl_tb;

  // Controller and its always-on part. Inputs start unknown, so that the
  // first reset is a real edge.
  logic        clk = 1'b0, rst_n, pd;
  logic        ck_bleed = 1'b0, ck_ref = 1'b0, ck_div = 1'b0;
  logic [32:0] en_n;
  logic [6:0]  code;
  logic [9:0]  n_b, n_r, n_d;
  logic        ready, alarm_set, alarm, alarm_set_iso, ctrl_rst_n, sleep;

  // VDDA behind the header: up 5 ns after PD falls, lost 50 ns after it
  // rises. The kit gate on VDD turns that into sleep.
  logic vdda_up;

  always @(negedge pd) #5  if (pd === 1'b0) vdda_up = 1'b1;
  always @(posedge pd) #50 if (pd === 1'b1) vdda_up = 1'b0;

  assign sleep = pd | !vdda_up;

  // The controller is unpowered while VDDA is down, so its reset input is
  // unknown then, and it sees the reset fall as VDDA comes up. Its set output
  // is unknown then too.
  logic ctrl_rst_n_iso;

  assign ctrl_rst_n_iso = vdda_up ? ctrl_rst_n : 1'bx;

  hs_ctrl dut (
    .clk, .rst_n(ctrl_rst_n_iso), .ck_bleed, .ck_ref, .ck_div,
    .en_n, .ready, .code, .alarm_set, .n_b, .n_r, .n_d
  );

`ifdef GATES
  // Gate netlists in lockstep with the RTL, compared on every CLK falling edge
  logic [32:0] gates_en_n;
  logic [6:0]  gates_code;
  logic [9:0]  gates_n_b, gates_n_r, gates_n_d;
  logic        gates_ready, gates_alarm_set, gates_alarm, gates_ctrl_rst_n;
  int          mismatches = 0, compared = 0;

  hs_ctrl_gates gates (
    .clk, .rst_n(ctrl_rst_n_iso), .ck_bleed, .ck_ref, .ck_div,
    .en_n(gates_en_n), .ready(gates_ready), .code(gates_code), .alarm_set(gates_alarm_set),
    .n_b(gates_n_b), .n_r(gates_n_r), .n_d(gates_n_d)
  );

  hs_alarm_gates gates_alarm_flop (
    .clk, .rst_n, .sleep, .set(alarm_set_iso), .ctrl_rst_n(gates_ctrl_rst_n), .alarm(gates_alarm)
  );

  always @(negedge clk)
    if (rst_n === 1'b1 && ctrl_rst_n === 1'b1) begin
      compared++;
      if ({gates_en_n, gates_ready, gates_code, gates_alarm_set, gates_n_b, gates_n_r, gates_n_d,
           gates_alarm, gates_ctrl_rst_n}
          !== {en_n, ready, code, alarm_set, n_b, n_r, n_d, alarm, ctrl_rst_n}) begin
        if (mismatches < 5)
          $display("gates differ at %0t: code %0d/%0d n_b %0d/%0d alarm_set %b/%b alarm %b/%b",
                   $time, gates_code, code, gates_n_b, n_b, gates_alarm_set, alarm_set,
                   gates_alarm, alarm);
        mismatches++;
      end
    end
`endif

  assign alarm_set_iso = vdda_up ? alarm_set : 1'bx;

  hs_alarm u_alarm (.clk, .rst_n, .sleep, .set(alarm_set_iso), .ctrl_rst_n, .alarm);

  // Clock
  real clk_half = 31.25;
  bit  clk_run = 1'b1;

  always begin
    #(clk_half);
    if (clk_run) clk = ~clk;
  end

  // Ring plant. The bleed ring speeds up by 1 % per half-slice above the
  // target code, down to a floor, and the divider ring can dip in the last
  // quarter of a window.
  real f_ref = 100.0, f_div = 125.0, f_dip = 40.0, slope = 0.01, f_floor = 5.0;
  int  target = 41;
  bit  stop_ref = 1'b0, stop_div = 1'b0, dip = 1'b0;

  function automatic real f_bleed();
    real f;
    f = f_ref * (1.0 + slope * (int'(code) - target));
    return (f < f_floor) ? f_floor : f;
  endfunction

  always begin
    if (pd) begin
      ck_bleed = 1'b0;
      wait (!pd);
    end
    #(500.0 / f_bleed()) ck_bleed = ~ck_bleed;
  end

  always begin
    if (pd || stop_ref) begin
      ck_ref = 1'b0;
      wait (!pd && !stop_ref);
    end
    #(500.0 / f_ref) ck_ref = ~ck_ref;
  end

  always begin
    if (pd || stop_div) begin
      ck_div = 1'b0;
      wait (!pd && !stop_div);
    end
    #(500.0 / ((dip && dut.u_window.cycle >= 4'd12) ? f_dip : f_div)) ck_div = ~ck_div;
  end

  // Window bookkeeping
  int windows_done = 0;

  always @(posedge clk)
    if (ctrl_rst_n && dut.u_window.read) windows_done <= windows_done + 1;

  task automatic wait_windows_done(input int n);
    wait (windows_done >= n);
    #1;
  endtask

  // Window trace with +trace
  bit trace = $test$plusargs("trace");

  always @(posedge clk)
    if (trace && ctrl_rst_n && dut.u_window.read)
      $strobe("window %0d: code %0d, n_b %0d, n_r %0d, n_d %0d, ready %0b, alarm %0b, search %0b step %0d",
              windows_done, code, n_b, n_r, n_d, ready, alarm, dut.u_window.searching,
              dut.u_window.step_index);

  // Loop reference. The state before a window is sampled from the controller
  // and stepped with the counts of that window, so that both the next code
  // and the next state can be compared.
  localparam int DEADBAND = 2, REACQUIRE = 8, REACQUIRE_JUMP = 16, CODE_TOP = 65, BAND_IN = 3, BAND_OUT = 4;
  localparam int REF_SLOW = 50;
  localparam int TRACKED = 0, SEARCHED = 1, RESTARTED = 2;

  int       ref_code, ref_n_b, ref_index;
  bit       ref_searching, ref_reacquiring, ref_lighter, ref_fresh, ref_was_fresh, ref_big_prev, ref_last_ok;
  bit [1:0] ref_last_step;
  bit       ref_trend_held, ref_reversal_held;

  function automatic int magnitude(input int value);
    return (value < 0) ? -value : value;
  endfunction

  // READY's band in counts, a count wider where the reference count is below
  // REF_SLOW
  function automatic int band_in(input int reference);
    return (reference < REF_SLOW) ? BAND_IN + 1 : BAND_IN;
  endfunction

  function automatic int band_out(input int reference);
    return (reference < REF_SLOW) ? BAND_OUT + 1 : BAND_OUT;
  endfunction

  function automatic int moved(input int value, input bit up, input int size);
    if (up) return (value + size > CODE_TOP) ? CODE_TOP : value + size;
    else    return (value < size) ? 0 : value - size;
  endfunction

  // Steps of a re-acquisition; the wake-up search is not part of this case.
  function automatic int search_step(input int index);
    case (index)
      0:       return 12;
      1:       return 8;
      2:       return 4;
      3:       return 2;
      default: return 1;
    endcase
  endfunction

  task automatic sample_loop();
    ref_code        = code;
    ref_n_b         = n_b;
    ref_index       = dut.u_window.step_index;
    ref_searching   = dut.u_window.searching;
    ref_reacquiring = dut.u_window.reacquiring;
    ref_lighter     = dut.u_window.lighter;
    ref_fresh       = dut.u_window.fresh;
    ref_last_ok     = dut.u_window.last_ok;
    ref_was_fresh   = dut.u_window.was_fresh;
    ref_big_prev    = dut.u_window.big_prev;
    ref_last_step   = dut.u_window.last_step;
  endtask

  // n_first still holds the first half of a search window just after it. The
  // held flags mark a window where the trend kept a large error from a
  // restart, or where the last step kept a whole slice to a half.
  function automatic int step_loop();
    int error, error_2x, error_4x, search_8x, trend, slope;
    bit big, whole, returning, stepped;

    error = int'(n_b) - int'(n_r);
    stepped = 1'b0;
    ref_trend_held = 1'b0;
    ref_reversal_held = 1'b0;

    trend = int'(n_b) - ref_n_b;
    returning = (error < 0) ? (trend > 0) : (trend < 0);

    if (ref_searching && ref_reacquiring && ref_index >= 2 && magnitude(error) > REACQUIRE + REACQUIRE / 2
        && !returning && ref_code != CODE_TOP) begin
      ref_code    = moved(ref_code, error < 0, REACQUIRE_JUMP);
      ref_lighter = !(error < 0);
      ref_index   = 0;
      step_loop = RESTARTED;
    end else if (ref_searching) begin
      slope = dut.u_window.first_ok ? int'(n_b) - int'(dut.u_window.n_first) : 0;
      search_8x = 8 * error + 3 * slope;
      ref_code = moved(ref_code, ref_lighter ? (error + slope <= 0) : (search_8x <= 0), search_step(ref_index));
      if (ref_index == 4) begin
        ref_searching = 1'b0;
        ref_fresh     = 1'b1;
      end
      ref_index = (ref_index + 1) % 8;
      step_loop = SEARCHED;
    end else begin
      // A fresh window's n_b is the sum of its halves, and its slope is the
      // second half less the first; the window after it has no trend, and
      // neither takes a whole slice.
      trend = (ref_fresh || ref_was_fresh || !ref_last_ok) ? 0 : int'(n_b) - ref_n_b;
      slope = dut.u_window.first_ok ? int'(n_b) - 2 * int'(dut.u_window.n_first) : 0;
      error_2x = 2 * error + trend;
      error_4x = 4 * error + (ref_fresh ? 7 * slope : trend);
      returning = (error < 0) ? (trend > 0) : (trend < 0);
      big = (magnitude(error) > REACQUIRE) && (magnitude(error_2x) > 2 * REACQUIRE) && !returning;
      if (big && (ref_big_prev || magnitude(error) > 3 * REACQUIRE) && ref_code != CODE_TOP) begin
        ref_code        = moved(ref_code, error < 0, REACQUIRE_JUMP);
        ref_searching   = 1'b1;
        ref_reacquiring = 1'b1;
        ref_lighter     = !(error < 0);
        ref_index       = 0;
        ref_fresh       = 1'b0;
        ref_big_prev    = 1'b0;
        ref_last_step   = 2'b00;
        step_loop = RESTARTED;
      end else begin
        ref_trend_held = (magnitude(error) > REACQUIRE) && (ref_big_prev || magnitude(error) > 3 * REACQUIRE)
                      && ref_code != CODE_TOP;
        if (error_4x < -4 * DEADBAND && ref_code != CODE_TOP) begin
          whole = (error_4x < -8 * DEADBAND) && (ref_code < CODE_TOP - 1) && !ref_fresh && !ref_was_fresh;
          ref_reversal_held = whole && ref_last_step == 2'b10;
          ref_code += (whole && !ref_reversal_held) ? 2 : 1;
          ref_last_step = 2'b01;
          stepped = 1'b1;
        end else if (error_4x > 4 * DEADBAND && ref_code != 0) begin
          whole = (error_4x > 8 * DEADBAND) && (ref_code > 1) && !ref_fresh && !ref_was_fresh;
          ref_reversal_held = whole && ref_last_step == 2'b01;
          ref_code -= (whole && !ref_reversal_held) ? 2 : 1;
          ref_last_step = 2'b10;
          stepped = 1'b1;
        end
        ref_fresh    = ref_fresh && stepped;
        ref_big_prev = big;
        step_loop = TRACKED;
      end
    end
  endfunction

  function automatic bit loop_matches();
    return ref_code == int'(code) && ref_searching == dut.u_window.searching
        && ref_reacquiring == dut.u_window.reacquiring && ref_lighter == dut.u_window.lighter
        && ref_index == int'(dut.u_window.step_index)
        && ref_fresh == dut.u_window.fresh && ref_big_prev == dut.u_window.big_prev
        && ref_last_step == dut.u_window.last_step;
  endfunction

  // A new search after a re-acquisition jump shows for one window as step 0.
  function automatic bit restarted();
    return dut.u_window.searching && dut.u_window.reacquiring && dut.u_window.step_index == 3'd0;
  endfunction

  // Results
  int passed = 0, failed = 0;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Fresh start with the alarm flop cleared
  task automatic wake();
    pd = 1'b1;
    rst_n = 1'b0;
    clk_half = 31.25;
    clk_run = 1'b1;
    #200;
    rst_n = 1'b1;
    #100;
    windows_done = 0;
    pd = 1'b0;
  endtask

  task automatic defaults();
    f_ref = 100.0;
    f_div = 125.0;
    f_floor = 5.0;
    target = 41;
    stop_ref = 1'b0;
    stop_div = 1'b0;
    dip = 1'b0;
  endtask

  // Alarm watch
  int alarm_window = -1;

  always @(posedge alarm)
    alarm_window = windows_done;

  string text;

  initial begin
    int sar_code, start, above, run, prev, wrong, slices, halves, least_margin, low_min, top_max;
    int off_table, tracked, searched, restarts, kind, holds_up, holds_down, trend_holds;
    int from, settle, last_n_b, error, rose_out, ready_out, ready_late, supply_low, top, top_restarts;
    int ends[11], rates[11], lengths[11], jumps[2];
    bit ok, fell, saw_set, was_ready, was_searching, was_fresh, was_settling;
    string part;

    #1;

    // wake_normal
    defaults();
    alarm_window = -1;
    wake();
    ok = 1'b1;
    ready_out = 0;
    for (int w = 1; w <= 20; w++) begin
      wait_windows_done(w);
      if (w == 6) begin
        sar_code = code;
        ok &= (sar_code >= target - 2) && (sar_code <= target + 2) && !ready;
      end
      if (w == 7) ok &= ready;
      if (ready && magnitude(int'(n_b) - int'(n_r)) > band_out(int'(n_r))) ready_out++;
    end
    ok &= !alarm && (alarm_window < 0) && (code >= target - 3) && (code <= target + 3) && (ready_out == 0);
    $sformat(text, {"target %0d, SAR code %0d, code at window 20 %0d, ready %0b, alarm %0b, ",
                    "ready out of band %0d"}, target, sar_code, code, ready, alarm, ready_out);
    verdict("wake_normal", ok, text);

    // wake_low_supply
    defaults();
    f_div = 90.0;
    alarm_window = -1;
    wake();
    wait_windows_done(7);
    ok = alarm && !ready;
    wait_windows_done(12);
    ok &= alarm && !ready;
    $sformat(text, "alarm after window %0d, ready %0b", alarm_window, ready);
    verdict("wake_low_supply", ok, text);

    // pd_pulses, starting from the alarm left by the previous case
    f_div = 125.0;
    fell = 1'b0;
    ok = alarm;
    fork
      begin
        repeat (5) begin
          #3000 pd = 1'b1;
          #1000 pd = 1'b0;
        end
        #3000;
      end
      begin
        @(negedge alarm);
        fell = 1'b1;
      end
    join_any
    disable fork;
    ok &= !fell && alarm;
    rst_n = 1'b0;
    #50;
    ok &= !alarm;
    rst_n = 1'b1;

    // The unknown set in PD must not raise a cleared alarm either.
    repeat (3) begin
      #3000 pd = 1'b1;
      #1000 pd = 1'b0;
    end
    #100;
    ok &= !alarm;
    $sformat(text, "alarm fell during pulses %0b, alarm after rst_n and more pulses %0b", fell, alarm);
    verdict("pd_pulses", ok, text);

    // ring_stop_ref
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    wait (dut.u_window.cycle == 4'd7);
    stop_ref = 1'b1;
    start = windows_done;
    wait_windows_done(start + 3);
    ok = alarm && !(alarm_window < 0) && (alarm_window <= start + 3);
    $sformat(text, "stopped in window %0d, alarm after window %0d", start, alarm_window);
    verdict("ring_stop_ref", ok, text);

    // ring_stop_div
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    wait (dut.u_window.cycle == 4'd7);
    stop_div = 1'b1;
    start = windows_done;
    wait_windows_done(start + 3);
    ok = alarm && !(alarm_window < 0) && (alarm_window <= start + 3);
    $sformat(text, "stopped in window %0d, alarm after window %0d", start, alarm_window);
    verdict("ring_stop_div", ok, text);

    // clk_slow: 0.5 MHz makes every count saturate at 512
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    ok = !alarm;
    clk_half = 1000.0;
    start = windows_done;
    wait_windows_done(start + 3);
    ok &= alarm && dut.u_window.alarm_q && (n_b[9] || n_r[9] || n_d[9]);
    $sformat(text, "alarm %0b, clock-domain alarm %0b, counts %0d %0d %0d",
             alarm, dut.u_window.alarm_q, n_b, n_r, n_d);
    verdict("clk_slow", ok, text);

    // clk_quarter: 4 MHz with the reference ring at its slowest corner. The counts stay far from
    // saturation and neither bleed counter runs long enough to stop, so only the reference ceiling sees it.
    defaults();
    f_ref = 35.0;
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    ok = !alarm;
    clk_half = 125.0;
    start = windows_done;
    wait_windows_done(start + 2);
    ok &= alarm && dut.u_window.alarm_q && (n_r > 10'd127) && !n_r[9] && !dut.u_window.watchdog_trip;
    $sformat(text, "alarm %0b, clock-domain alarm %0b, n_r %0d, watchdog %0b",
             alarm, dut.u_window.alarm_q, n_r, dut.u_window.watchdog_trip);
    verdict("clk_quarter", ok, text);

    // clk_stop: only the watchdog on the bleed counters can see this
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    ok = !alarm;
    @(negedge clk);
    clk_run = 1'b0;
    #30000;
    ok &= alarm && dut.u_window.watchdog_trip && !dut.u_window.alarm_q;
    $sformat(text, "alarm %0b, watchdog %0b, clock-domain alarm %0b",
             alarm, dut.u_window.watchdog_trip, dut.u_window.alarm_q);
    verdict("clk_stop", ok, text);

    // supply_dip_late: divider ring slowed in cycles 12 to 15 of every window.
    // Over cycles 0 to 11 alone it stays 15 % above the reference ring.
    defaults();
    f_div = 115.0;
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    ok = !alarm;
    dip = 1'b1;
    start = windows_done;
    wait_windows_done(start + 4);
    ok &= alarm && (n_d > 10'd0) && (n_d < n_r);
    $sformat(text, "dip from window %0d, alarm after window %0d, n_d %0d, n_r %0d",
             start, alarm_window, n_d, n_r);
    verdict("supply_dip_late", ok, text);

    // idle_legal: load drops, V_AES above VDIV while the code steps down and
    // searches. The restart sheds the surplus within a few windows, so we ask
    // for three windows in a row with n_b above n_d, one more than the two
    // that the headroom check needs, to show that its hold-off did the work.
    defaults();
    target = 55;
    f_div = 110.0;
    alarm_window = -1;
    wake();
    wait_windows_done(15);
    ok = !alarm;
    target = 5;
    start = windows_done;
    above = 0;
    run = 0;
    repeat (60) begin
      wait_windows_done(windows_done + 1);
      run = (n_b > n_d) ? run + 1 : 0;
      if (run > above) above = run;
    end
    ok &= !alarm && (alarm_window < 0) && (above >= 3) && (int'(code) <= target + 3);
    $sformat(text, "n_b above n_d in %0d windows in a row, code %0d, alarm %0b", above, code, alarm);
    verdict("idle_legal", ok, text);

    // wake_1v05: VDD at 1.05 V puts VDIV at 0.78 V, between VREF and a V_AES
    // held near 0.81 V, so n_b passes n_d from wake-up while n_d stays above n_r.
    defaults();
    f_div = 105.0;
    f_floor = 110.0;
    alarm_window = -1;
    least_margin = 1000;
    wake();
    repeat (7) begin
      wait_windows_done(windows_done + 1);
      if (int'(n_d) - int'(n_r) < least_margin) least_margin = int'(n_d) - int'(n_r);
    end
    ok = alarm && dut.u_window.alarm_q && !ready && (alarm_window >= 0) && (alarm_window <= 7) && (n_b > n_d);
    repeat (5) begin
      wait_windows_done(windows_done + 1);
      if (int'(n_d) - int'(n_r) < least_margin) least_margin = int'(n_d) - int'(n_r);
    end
    ok &= alarm && !ready && (least_margin > 0);
    $sformat(text, "alarm after window %0d, ready %0b, n_b %0d, n_d %0d, n_d - n_r at least %0d",
             alarm_window, ready, n_b, n_d, least_margin);
    verdict("wake_1v05", ok, text);

    // track_slice: every step against the counts that made it, while the
    // target walks down, up, below code 0 and beyond code 65. A rate of 0 is
    // a jump. The short walks and the jumps after them catch the loop just
    // after a step the other way and while a large error shrinks.
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    ends = '{21, 61, 45, 55, 47, 23, 39, 31, 39, -20, 90};
    rates = '{2, 0, 1, 2, 0, 0, 0, 2, 0, 0, 3};
    lengths = '{30, 25, 25, 5, 12, 1, 15, 5, 12, 40, 40};
    wrong = 0;
    off_table = 0;
    tracked = 0;
    searched = 0;
    restarts = 0;
    slices = 0;
    halves = 0;
    holds_up = 0;
    holds_down = 0;
    trend_holds = 0;
    low_min = 100;
    top_max = 0;
    foreach (ends[i]) begin
      repeat (lengths[i]) begin
        if (rates[i] == 0 || magnitude(ends[i] - target) <= rates[i])
          target = ends[i];
        else
          target += (ends[i] > target) ? rates[i] : -rates[i];
        sample_loop();
        prev = code;
        wait_windows_done(windows_done + 1);
        kind = step_loop();
        if (!loop_matches()) begin
          if (wrong + off_table < 3)
            $display("track_slice: code %0d to %0d at n_b %0d, n_r %0d, expected %0d, %s window",
                     prev, code, n_b, n_r, ref_code, (kind == SEARCHED) ? "search" : "tracking");
          if (kind == SEARCHED) off_table++;
          else                  wrong++;
        end
        case (kind)
          SEARCHED:  searched++;
          RESTARTED: restarts++;
          default: begin
            tracked++;
            if (code == prev + 2 || code == prev - 2) slices++;
            if (code == prev + 1 || code == prev - 1) halves++;
            if (ref_reversal_held && code > prev) holds_up++;
            if (ref_reversal_held && code < prev) holds_down++;
            trend_holds += ref_trend_held;
          end
        endcase
        if (code < low_min) low_min = code;
        if (code > top_max) top_max = code;
      end
    end
    ok = (wrong == 0) && (off_table == 0) && (slices >= 15) && (halves >= 10) && (holds_up >= 1)
      && (holds_down >= 1) && (trend_holds >= 1) && (restarts >= 3) && (searched >= 15)
      && (low_min == 0) && (top_max == 65);
    $sformat(text, {"%0d wrong of %0d tracking windows with %0d whole-slice and %0d half-slice steps, ",
                    "%0d up and %0d down held to half a slice, %0d trend holds, %0d restarts, ",
                    "%0d off the step table of %0d search windows, code from %0d to %0d"},
             wrong, tracked, slices, halves, holds_up, holds_down, trend_holds, restarts, off_table, searched,
             low_min, top_max);
    verdict("track_slice", ok, text);

    // reacquire_step: load start and load stop from a settled loop. The two
    // windows after each step may still show READY out of band. READY must
    // stay low after every search window and rise only on a steady count.
    defaults();
    target = 20;
    alarm_window = -1;
    wake();
    wait_windows_done(15);
    ok = ready && !alarm;
    text = "";
    jumps = '{50, 10};
    foreach (jumps[i]) begin
      from = target;
      target = jumps[i];
      start = windows_done;
      fell = 1'b0;
      restarts = 0;
      settle = -1;
      rose_out = 0;
      ready_out = 0;
      for (int w = 1; w <= 30; w++) begin
        was_ready = ready;
        was_searching = dut.u_window.searching;
        was_fresh = dut.u_window.fresh;
        was_settling = dut.u_window.was_fresh;
        last_n_b = n_b;
        wait_windows_done(start + w);
        error = int'(n_b) - int'(n_r);
        if (w <= 2 && !ready) fell = 1'b1;
        if (restarted()) restarts++;
        if (ready && !was_ready) begin
          if (settle < 0) settle = w;
          if (magnitude(error) > band_in(int'(n_r))
              || (was_fresh && magnitude(error + int'(n_b) - 2 * int'(dut.u_window.n_first)) > band_in(int'(n_r)))
              || (!was_fresh && !was_settling && magnitude(int'(n_b) - last_n_b) > 3)) rose_out++;
        end
        if ((w > 2 && ready && magnitude(error) > band_out(int'(n_r))) || (ready && was_searching)) ready_out++;
      end
      ok &= fell && (restarts >= 1) && (settle > 0) && (rose_out == 0) && (ready_out == 0) && ready
         && (magnitude(int'(code) - target) <= 2);
      $sformat(part, {"%0d to %0d: ready low %0b, %0d restarts, ready after %0d windows, code %0d, ",
                      "ready out of rule %0d; "},
               from, target, fell, restarts, settle, code, rose_out + ready_out);
      text = {text, part};
    end
    ok &= !alarm && (alarm_window < 0);
    $sformat(part, "alarm %0b", alarm);
    verdict("reacquire_step", ok, {text, part});

    // step_in_search: a load stop, then the load back in the third window of
    // the search that the stop started, so the search's last steps are far
    // too small; the search must start again and READY come back in band
    defaults();
    target = 50;
    alarm_window = -1;
    wake();
    wait_windows_done(15);
    ok = ready && !alarm;
    target = 10;
    start = windows_done;
    wait (dut.u_window.searching && dut.u_window.reacquiring && dut.u_window.step_index == 3'd2);
    target = 50;
    start = windows_done;
    restarts = 0;
    settle = -1;
    ready_out = 0;
    for (int w = 1; w <= 30; w++) begin
      was_searching = dut.u_window.searching;
      wait_windows_done(start + w);
      if (restarted()) restarts++;
      if (settle < 0 && ready) settle = w;
      if ((w > 2 && ready && magnitude(int'(n_b) - int'(n_r)) > band_out(int'(n_r))) || (ready && was_searching)) ready_out++;
    end
    ok &= (restarts >= 1) && (settle > 0) && (settle <= 12) && (ready_out == 0) && ready && !alarm
       && (alarm_window < 0) && (magnitude(int'(code) - target) <= 2);
    $sformat(text, "%0d restarts, ready after %0d windows, code %0d, ready out of rule %0d, alarm %0b",
             restarts, settle, code, ready_out, alarm);
    verdict("step_in_search", ok, text);

    // vdd_step_in_search: the supply drops in the second window of the search
    // after a load start
    defaults();
    target = 20;
    alarm_window = -1;
    wake();
    wait_windows_done(15);
    ok = ready && !alarm;
    target = 50;
    start = windows_done;
    supply_low = -1;
    ready_late = 0;
    for (int w = 1; w <= 12; w++) begin
      wait_windows_done(start + w);
      if (supply_low < 0 && dut.u_window.searching && dut.u_window.reacquiring
          && dut.u_window.step_index == 3'd1) begin
        f_div = 90.0;
        supply_low = windows_done;
      end
      if (w >= 2 && ready) ready_late++;
    end
    ok &= (supply_low >= 0) && alarm && (alarm_window >= 0) && (alarm_window - supply_low <= 3)
       && (ready_late == 0);
    $sformat(text, {"load step after window %0d, supply low after window %0d, alarm after window %0d, ",
                    "ready high in %0d windows"}, start, supply_low, alarm_window, ready_late);
    verdict("vdd_step_in_search", ok, text);

    // overload_top: the target moves beyond the top from a settled loop. We
    // expect the alarm within 6 windows: two tracking windows to the restart,
    // one search window to the top, two capacity windows and one spare.
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(15);
    ok = ready && !alarm;
    target = 90;
    start = windows_done;
    top = -1;
    top_restarts = 0;
    ready_late = 0;
    for (int w = 1; w <= 20; w++) begin
      prev = code;
      wait_windows_done(start + w);
      if (top < 0 && code == CODE_TOP) top = w;
      if (prev == CODE_TOP && restarted()) top_restarts++;
      if (ready) ready_late++;
    end
    ok &= (top > 0) && (code == CODE_TOP) && (top_restarts == 0) && alarm && (alarm_window >= 0)
       && (alarm_window - start <= 6) && (ready_late == 0);
    $sformat(text, {"code 65 after %0d windows, %0d restarts at 65, alarm after %0d windows, ",
                    "ready high in %0d windows"}, top, top_restarts, alarm_window - start, ready_late);
    verdict("overload_top", ok, text);

    // slow_vdd_reacquire: a load step from 24 to 40 starts a re-acquisition,
    // and VDD then falls slowly, so the target climbs by a half slice a window
    // to beyond the top while f_div sinks, passing f_ref only in window 34.
    // Tracking alone follows a climb this slow, so the step is what makes the
    // loop re-acquire while VDD falls.
    defaults();
    target = 24;
    alarm_window = -1;
    wake();
    wait_windows_done(15);
    ok = ready && !alarm;
    start = windows_done;
    top = -1;
    restarts = 0;
    ready_out = 0;
    target = 40;
    for (int w = 1; w <= 45; w++) begin
      if (target < 70) target++;
      f_div = 125.0 - 0.75 * w;
      wait_windows_done(start + w);
      if (restarted()) restarts++;
      if (top < 0 && code == CODE_TOP) top = w;
      if (ready && (alarm || magnitude(int'(n_b) - int'(n_r)) > band_out(int'(n_r)))) ready_out++;
    end
    ok &= alarm && (alarm_window >= 0) && (top > 0) && (code == CODE_TOP) && !ready && (ready_out == 0);
    $sformat(text, {"code 65 after %0d windows, alarm after %0d windows, %0d restarts, ",
                    "ready out of band or with alarm %0d"}, top, alarm_window - start, restarts, ready_out);
    verdict("slow_vdd_reacquire", ok, text);

    // powerup_reset: hs_ctrl's flops come up requesting an alarm, with its
    // window and code unknown, and hs_alarm's reset must clear them as VDDA
    // comes up, before anything reaches ALARM
    defaults();
    alarm_window = -1;
    wake();
    dut.u_window.alarm_q = 1'b1;
    dut.u_ring_b.u_count0.count[9] = 1'b1;
    dut.u_window.window = 3'bx;
    dut.u_window.code = 7'bx;
    @(posedge vdda_up);
    #0.1;
    ok = (dut.u_window.alarm_q === 1'b0) && (dut.u_window.watchdog_trip === 1'b0) && (ctrl_rst_n === 1'b0);
    saw_set = 1'b0;
    fork
      begin
        wait (ctrl_rst_n === 1'b1);
      end
      begin
        forever @(alarm_set_iso, alarm) if (alarm_set_iso !== 1'b0 || alarm !== 1'b0) saw_set = 1'b1;
      end
    join_any
    disable fork;
    ok &= !saw_set && (alarm_set === 1'b0) && (alarm === 1'b0);
    wait_windows_done(10);
    ok &= !alarm && (alarm_window < 0) && ready;
    $sformat(text, "set or alarm seen under reset %0b, alarm %b, ready at window 10 %0b",
             saw_set, alarm, ready);
    verdict("powerup_reset", ok, text);

`ifdef GATES
    $sformat(text, "%0d of %0d CLK edges differ", mismatches, compared);
    verdict("gates_match", mismatches == 0 && compared > 1000, text);
`endif

    $display("hs_ctrl_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Guard against a hang
  initial begin
    #2ms;
    $display("FAIL hs_ctrl_tb: timeout");
    $finish;
  end

endmodule
