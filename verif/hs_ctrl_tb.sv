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
    int sar_code, start, above, prev, expected, wrong, slices, halves, least_margin, low_min, top_max;
    int targets[4];
    bit ok, fell, saw_set;

    #1;

    // wake_normal
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(6);
    sar_code = code;
    ok = (sar_code >= target - 2) && (sar_code <= target + 2) && !ready;
    wait (windows_done == 7);
    #1;
    ok &= ready;
    wait_windows_done(20);
    ok &= !alarm && (alarm_window < 0) && (code >= target - 3) && (code <= target + 3);
    $sformat(text, "target %0d, SAR code %0d, code at window 20 %0d, ready %0b, alarm %0b",
             target, sar_code, code, ready, alarm);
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

    // idle_legal: load drops, V_AES above VDIV while the code walks down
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
    repeat (60) begin
      wait_windows_done(windows_done + 1);
      if (n_b > n_d) above++;
    end
    ok &= !alarm && (alarm_window < 0) && (above >= 15) && (int'(code) <= target + 3);
    $sformat(text, "n_b above n_d in %0d windows, code %0d, alarm %0b", above, code, alarm);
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

    // track_slice: every tracking step against the counts that made it, while
    // the target walks down, up, below code 0 and beyond code 65
    defaults();
    alarm_window = -1;
    wake();
    wait_windows_done(10);
    targets = '{21, 61, -20, 90};
    wrong = 0;
    slices = 0;
    halves = 0;
    low_min = 100;
    top_max = 0;
    foreach (targets[i]) begin
      target = targets[i];
      repeat (40) begin
        prev = code;
        wait_windows_done(windows_done + 1);
        expected = prev;
        if (int'(n_b) + 2 < int'(n_r) && prev != 65)
          expected = prev + ((int'(n_b) + 4 < int'(n_r) && prev < 64) ? 2 : 1);
        else if (int'(n_b) > int'(n_r) + 2 && prev != 0)
          expected = prev - ((int'(n_b) > int'(n_r) + 4 && prev > 1) ? 2 : 1);
        if (code != expected) begin
          if (wrong < 3)
            $display("track_slice: code %0d to %0d at n_b %0d, n_r %0d, expected %0d",
                     prev, code, n_b, n_r, expected);
          wrong++;
        end
        if (code == prev + 2 || code == prev - 2) slices++;
        if (code == prev + 1 || code == prev - 1) halves++;
        if (code < low_min) low_min = code;
        if (code > top_max) top_max = code;
      end
    end
    ok = (wrong == 0) && (slices >= 20) && (halves >= 2) && (low_min == 0) && (top_max == 65);
    $sformat(text, "%0d wrong steps, %0d whole-slice and %0d half-slice steps, code from %0d to %0d",
             wrong, slices, halves, low_min, top_max);
    verdict("track_slice", ok, text);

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
