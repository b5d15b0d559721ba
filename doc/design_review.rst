Design review
=============

The plan was read against the requirements before any circuit was drawn, and each fault below was shown
with numbers on a concrete case. The table keeps the finding, how bad it was, what the design does about it,
and the test or run that covers it today. Where that run does not exist yet, the row of signoff/pending
that stands for it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Three synchronous 10-bit counters at 120 to 180 MHz take 110 to 145 uA at tt, which puts the
       overhead at 175 to 250 uA against 120 uA.
     - high
     - Ripple counters with only a clock-gated first stage at the ring rate, rings at 60 to 100 MHz,
       divider at 25 uA, hs_ctrl budgeted at 40 uA with its counters.
     - overhead bench (iovh_ua, controller as synthesized kit cells); row ``overhead``.
   * - R2
     - About 1 pC repeated once per 1 us window is a 2 uA line at 20 MHz, because a window is exactly
       20 load periods, and d_cosim draws none of it.
     - high
     - Controller charge per window under 0.25 pC; the overhead bench reports ctrl_line_ua from the
       controller on transistors, held under 0.5 uA. Not met: the CLK part draws about 7.9 pC a
       window beyond its ordinary cycles, because its read cycle alone clocks 79 gated registers.
     - overhead bench, row ``ctrl_line`` (15.7 uA, pending ``haulshield:spec:ctrl_line``).
   * - R3
     - MT's current follows the square of the NAND overdrive, so the unit current at ff_hot is 2.5 to
       3.3 times that at ss_cold and one slice step moves V_AES 48 to 63 mV.
     - medium
     - Bleed bank of 1 mS or more at ff_hot and a half-weight slice that only tracking moves.
     - regulate bench at every corner (vaes_min, vaes_max, code_pp); rows ``vaes_min``, ``vaes_max``,
       ``loop_stability``.
   * - R4
     - With a 6 mV sigma ring pair, the reference drop, one count and the Hamming-weight wander, the
       low edge of V_AES at 3 sigma is 0.670 V.
     - high
     - Rings with 4 um2 of gate or more, reference ring under 2 uA, bleed conductance of 1 mS, and the
       half-weight slice. The budget now totals 109 mV of the 120 mV band.
     - regulate bench at every corner; ``make vaes_mismatch_sweep`` holds the edge codes over ten
       mismatch samples and is built short (pending ``vaes_mismatch_sweep``).
   * - R5
     - At VDD 0.85 V, VBC sits near 0.43 V, V_AES drops below VDIV and the headroom alarm never fires;
       the capacity alarm needs 9 to 18 us.
     - high
     - Target-headroom alarm when n_d is below n_r in two consecutive windows.
     - step bench at every corner (alarm_delay_us); row ``alarm_step``; controller case
       ``wake_low_supply``.
   * - R6
     - Waking into a VDD in the knee, READY rose at 7 us and ALARM only at 9 us; PD pulses every 10 us
       repeated the unprotected interval.
     - high
     - ALARM in an always-on flop that only RST_N clears; target headroom checked from window 1 and
       capacity from window 5, so ALARM is decided when READY rises.
     - controller cases ``wake_low_supply`` and ``pd_pulses``; the whole-macro wake-up at
       0.95 V, ``make wake_0v95`` (ALARM by window 5, READY low throughout); the controller bench's
       ``pd_while_alarmed``.
   * - R7
     - VREF lost late in a count interval froze the reference counter at 93 % of a normal count, and no
       alarm followed.
     - high
     - Window select acknowledged back into the CLK domain, a count without its acknowledge reads as
       zero, counters cleared asynchronously while disabled.
     - controller cases ``ring_stop_ref`` and ``ring_stop_div``; the detector bench with VREF at
       0 V at every corner, row ``vref_lost``.
   * - R8
     - CLK slowed to 0.5 MHz saturated every count, so no comparison could trip; a stopped CLK froze
       ALARM.
     - medium
     - Any saturated count raises ALARM, and a watchdog in the bleed ring's domain raises it when too
       many bleed edges pass without a window select. A reference count above 127 raises it too,
       which catches a CLK slowed about three and a half times or more.
     - controller cases ``clk_slow``, ``clk_quarter`` and ``clk_stop``; the controller bench's
       ``clock_slow`` and ``clock_stop`` around the model.
   * - R9
     - Counting 12 of 16 cycles left 250 ns of each window unseen, where a supply dip went unnoticed.
     - medium
     - Two counters per ring alternating windows, so every ring edge is counted.
     - controller case ``supply_dip_late``.
   * - R10
     - The locked rows implied about 900 CPU-minutes of ngspice against 200.
     - high
     - Cost per simulated microsecond measured on the first whole-macro deck; step, knee and detector
       start settled; detector and trip run on reduced circuits.
     - the CPU cost table in the README.
   * - R11
     - The overhead deck with the controller on transistors and a full knee ramp each outran the
       30-minute run limit.
     - high
     - Overhead as a command bench of a 3 us settled macro run and a one-window controller run; the knee
       starts settled at 1.05 V.
     - knee and overhead benches, with their CPU time in the README.
   * - R12
     - A long-channel header leaks about 2 uA at ff_hot and the powered controller 1.4 to 3.3 uA, so
       power-down reached 5.4 to 7.3 uA.
     - medium
     - Minimum-length header, VBC pulled to VDD in power-down, hs_ctrl behind the header, ALARM in an
       always-on flop, each slice off through PD in its own switch.
     - powerdown bench at ff_hot; row ``powerdown``.

Second reading
--------------

A later reading of the plan found two more cases, both of which hold for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - At ss_cold and 1.14 V the accelerator stops while the slices supply about 310 uA. V_AES passes
       VDIV (0.849 V) within about 0.2 us, tracking needs about 33 windows to shed the surplus, and the
       headroom alarm latches at a legal supply.
     - high
     - The headroom alarm is held off while n_d exceeds n_r and the code stepped down in the previous
       window. The target-headroom alarm stays active.
     - controller case ``idle_legal``; the whole-macro load stop and restart at ss_cold,
       ``make load_stop`` (doc/records/load_stop_ss_cold.txt).
   * - R14
     - A user holding the accelerator idle until READY lets the successive approximation settle on the
       bleed current alone (about 5 slices at ss_cold); once the load starts, V_AES collapses for about
       40 us with READY high and no ALARM.
     - high
     - The load sequence is part of the port definition: the accelerator's clock must run from PD
       falling, so that the wake-up sees the rated load. The regulate bench runs the load from PD
       falling.
     - regulate bench (load running from PD falling); the load held back until READY at tt,
       ``make start_after_ready`` (doc/records/start_after_ready_tt.txt: V_AES 0.49 V after READY,
       climbing one slice a window, no ALARM; the datasheet's load contract states it).

Review of the first cut
-----------------------

The first cut was read as a design review, from its netlists, its clean-clone CI run and waveforms
of the whole macro settled at tt and ss_cold, and a second reading of the revised plan followed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - A CI run took 88 minutes on 8 cores and 370 to 490 CPU-minutes, because any XSPICE instance
       makes ngspice take about three times the timepoints.
     - high
     - xtrtol=7 in every deck with d_cosim, checked in doc/xtrtol.rst; step and knee start settled
       near their events with the biases from .ic; the extracted blocks are simulated with one device
       a transistor; the trapezoidal rule with steps of at most 0.5 ns (doc/numerics.rst).
     - ``make xtrtol_check``, ``make numerics_check``; the README's cost table from the clean-clone
       run.
   * - R16
     - At ss_cold the accelerator's clock bank stopped while its data went on. V_AES rose to 1.06 V,
       both slice devices went into triode, and tracking needed about 45 windows with the headroom
       alarm held off.
     - high
     - The datasheet's ports give the load contract and what a stop costs; tracking moves a whole
       slice a window on a large count error (R23).
     - ``make load_stop`` (doc/records/load_stop_ss_cold.txt).
   * - R17
     - The loop rests anywhere within its deadband, and a settled start at tt reached 0.791 V with
       58.4 dB against the 0.777 V and 62.2 dB that the regulate bench saw.
     - medium
     - V_AES and attenuation are shown with the loop resting at the lowest and the highest code of
       its deadband at every corner, and the datasheet gives the V_AES budget with measured terms.
     - edges bench; rows ``vaes_min_edges``, ``vaes_max_edges``, ``attenuation_edges``.
   * - R18
     - hs_ctrl powers up behind the header with PD already low, so its flops start at random and
       alarm_set can pulse while ALARM's flop listens.
     - high
     - A kit gate on VDD senses VDDA, and two always-on CLK flops in hs_alarm hold hs_ctrl's reset
       until two CLK edges after VDDA is up. hs_alarm ignores alarm_set until then, and alarm_set is
       gated by the reset.
     - powerup bench on transistors at every corner, flops started towards a one; row
       ``powerup_alarm``; controller case ``powerup_reset``.
   * - R19
     - The overhead row has no figure, and the controller on transistors drew about 93 uA after
       reset against its 40 uA budget.
     - high
     - The overhead bench adds hs_ctrl on transistors by clock domain to the macro's settled run
       (R24).
     - rows ``overhead`` (100.8 uA) and ``ctrl_current`` (38.3 uA).
   * - R20
     - The trip bench included the rings and divider directly, so it would stay on the schematic
       once hs_sense is drawn.
     - medium
     - The trip bench instantiates hs_sense.
     - trip bench in both signoff/haulshield.toml and signoff/hs_sense.toml.
   * - R21
     - ``make plots`` stopped at ``import matplotlib`` on a fresh machine.
     - low
     - The plots target checks matplotlib and numpy and installs them from PyPI, with a message.
     - ``make plots``.
   * - R22
     - READY rose at the end of window 6 while the two-window headroom check could fire only at the
       end of window 7.
     - medium
     - Window 6 decides headroom on its own, the two-window filter runs from window 7, and READY
       needs every check clear.
     - controller case ``wake_1v05``; regulate bench (wake_us is READY, no alarm at 1.14 V);
       ``make wake_0v95`` at ss_cold: ALARM by window 5 and READY low throughout
       (doc/records/wake_0v95_ss_cold.txt).
   * - R23
     - Tracking moved half a slice a window where one slice is specified.
     - medium
     - One slice a window beyond twice the deadband, half a slice beyond the deadband.
     - controller case ``track_slice``; regulate rows ``loop_stability``; ``make load_stop``.
   * - R24
     - The controller's ring-rate flops break the overhead budget, and its share must be on
       transistors.
     - high
     - Each ring clocks one flop besides its active counter: the select is taken on the ring's
       falling edge by a single flop and gates the counters through AND gates, and the watchdog is
       the bleed counters' top bit. The registers that change once a window sit behind the kit's
       clock gate. The overhead bench runs each ring part on its ring's period and the CLK part over
       window 0, on transistors.
     - controller cases ``clk_stop``, ``clk_quarter``, ``powerup_reset``; ctrl_bench; ctrl_flow;
       rows ``overhead`` and ``ctrl_current``.
   * - R25
     - The model's agreement row cannot see a circuit fault, because the model is refitted from the
       same netlist.
     - medium
     - Project row ``model_attenuation`` on the model's own attenuation at tt (at least 34 dB),
       fitted from the extracted core in the same run. Circuit faults in drawn blocks patch the
       schematic and the layout script alike and are caught by the shortest row that sees them.
     - model bench; planted faults ``vaes_cap_multiplier`` (slices bench of signoff/hs_vaes_cap.toml),
       ``bias_top_decap`` (bias bench of signoff/hs_bias_top.toml) and ``bias_casc_low`` (row
       ``slice_saturation``).
   * - R26
     - The wake-up search decided on a rail still falling from window 0, so at tt and 1.32 V it
       ended on code 14 where 17 is needed and V_AES sat at 0.62 V with READY high.
     - high
     - Search windows count in two halves and decide on the predicted resting count, the second
       half plus three eighths of the change from the first. The last decision rounds to the
       nearest half slice, tracking starts in window 6, and READY rises only with the counts in band
       (doc/loop.rst).
     - project rows ``vaes_min_1v32``, ``vaes_max_1v32``, ``wakeup_1v32``, ``alarm_quiet_1v32`` and
       ``attenuation_1v32`` (regulate at tt and 1.32 V); ``make loop_grid`` (doc/records/loop_grid.txt);
       ``make wake_1v32``; ``make clk_quarter``, ``make clk_phase`` and ``make clk_late`` (CLK's
       first edge 15.6, 31.25 and 47 ns later).
   * - R27
     - After a load stop at ss_cold, tracking stepped down on a lagging rail, overshot and left V_AES
       at 0.656 V, and the controller bench's load-stop case passed without checking the band.
     - high
     - Re-acquisition: a count error beyond 8 counts in two tracking windows (one beyond 24) jumps
       16 half slices towards it and searches again from there. The controller bench's load-stop
       case holds V_AES to the band whenever READY is high, outside the two windows after each step,
       and READY back within 12 windows.
     - ctrl_bench case ``load_stop``; project rows ``vaes_min_step``, ``vaes_max_step``,
       ``ready_out_step``, ``recovery_step`` and ``alarm_quiet_step`` (load_step at ss_cold);
       ``make load_step``; ``make load_stop``; controller case ``reacquire_step``.
   * - R28
     - A load started after READY left V_AES at 0.49 to 0.57 V for five windows with READY high.
     - high
     - The same re-acquisition; READY falls when the count error passes 4 counts, during a search and
       on a whole-slice tracking step.
     - load_step bench (the restart); ``make start_after_ready``; loop grid case
       ``start_after_ready``; controller case ``reacquire_step``.
   * - R30
     - No row sees the slices leave saturation: with VBC at 0.19 V (planted fault
       ``bias_casc_low``) every cascode is in triode and the attenuation still reads 47 dB.
     - medium
     - Project row ``slice_saturation``: the smaller of Vds - Vdsat of MT and MC, from PSP's own
       saturation voltage, in a unit slice on both bias generators at V_AES 0.68 and 0.80 V at every
       corner. The smallest margin is 22.4 mV (MC, ff_hot, 0.80 V) and 27.8 mV (MT, ss_cold, 0.80 V).
       With the fault MC reads -123 to -234 mV.
     - saturation bench; planted fault ``bias_casc_low`` caught by ``slice_saturation``.
   * - R31
     - The attenuation rows were met with the bias generators, header, level shifters and V_AES
       capacitor still schematics with estimated wire loads.
     - medium
     - All five are drawn (layout/), each with its configuration of kind analog and locked row, and
       the models configuration simulates every analog leaf extracted. The V_AES capacitor's 200,000
       um2 of MIM is over the kit's recommended 174,800 um2 per chip (MIM.gR), which no drawing of
       300 pF of cap_cmim can meet, and stands in signoff/pending.
     - signoff/hs_bias_top.toml, hs_bias_casc.toml, hs_lshift.toml, hs_header.toml and
       hs_vaes_cap.toml; the models configuration's report lists only kit cells as schematics.
   * - R33
     - A slope gain tuned to the slowest rail reads the fastest rail's steps too far, because the load
       is a conductance too.
     - high
     - The search's gain is three eighths, just below its value at the fastest rail (0.38 at ff_hot
       under load, from the fitted model), and tracking's a quarter. A first version at a half passed
       the loop model but ended half a slice high on transistors at ff_hot (doc/failures.rst).
     - regulate rows at ff_hot; loop grid at rated load and with the bleed alone at every corner;
       doc/loop.rst.
   * - R34
     - Keeping a unit while n_b is at most n_r ends the search up to a slice low just before READY.
     - high
     - The search's last decision rounds to the nearest half slice, and READY needs the counts
       within READY's band (3 counts, 4 below 50 reference counts) and steady.
     - regulate rows ``vaes_min``, ``vaes_max`` and ``wakeup`` at every corner; loop grid.
   * - R35
     - A power-good with an absolute threshold could hold hs_ctrl in reset during a deep VDD step and
       hide the attack.
     - medium
     - None needed at the specified step: SLEEP follows PD and VDDA through the closed header. Steps
       to 0.75 and 0.65 V are recorded, and the datasheet says down to where ALARM is shown.
     - step bench (row ``alarm_step``); ``make vdd_step_deep`` (doc/records/vdd_step_*.txt).
   * - R36
     - READY cannot protect a burst that starts from idle, because the burst pulls V_AES down within
       its first window.
     - high
     - The datasheet's load contract gives the depth and length of the excursion for a stop and for
       a burst from idle, and says that only an accelerator idling at rated activity stays in band.
     - load_step bench; ``make load_step``; datasheet, Load contract.
   * - R37
     - Re-acquisition restarts could keep the code off its top and starve the capacity alarm.
     - medium
     - No re-acquisition starts at code 65, and a search that saturates at 65 with n_b below n_r
       counts towards the capacity alarm.
     - controller cases ``overload_top``, ``slow_vdd_reacquire`` and ``vdd_step_in_search``.
   * - R38
     - At ff_hot tracking took its own step's settling as error and stepped a whole slice too far
       after READY: 0.677 V.
     - high
     - Quarter trend, READY band 3, window 6 in halves, search rounded to half slice.
     - regulate to five windows past READY's first chance; ``ready_falls``.
   * - R39
     - The rated-load wake-up held 8 us only where the search's last decision landed in READY's
       band: a half slice off, READY waited for 8.1 us (tt, CLK 47 ns later; ff_hot).
     - high
     - Window 0 halved, so windows 6 and 7 end by 7.6 us; fresh tracking windows.
     - project rows ``wakeup_clk_late`` and the rest at 47 ns; ``make clk_quarter``, ``clk_late``.
