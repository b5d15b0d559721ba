Haulshield datasheet
====================

Haulshield feeds a crypto accelerator's rail V_AES from VDD through 32 cascoded PMOS slices and one
half-weight slice, into 300 pF of MIM capacitance. At 20 MHz the capacitor is about 27 ohm while the
cascoded array looks like tens of kilohms and more, so the accelerator's data-dependent current is
drawn from the capacitor and only a small part of it reaches the VDD pin. A slow digital loop sets
how many slices are on so that their current matches the average load. The same loop compares ring
oscillator counts to decide whether the slices still have headroom, and raises ALARM when an attacker
lowers VDD far enough to push them out of saturation.

Figures below name the run that made them and say whether they come from the extracted layout or
the schematic. They are simulated in ngspice 45 with the kit's models, the controller in Icarus
through d_cosim. Every analog leaf is drawn, and every whole-macro bench simulates their extracted
netlists, with the kit cells around them extracted from the kit's own layout (see Layout). ngspice integrates with the trapezoidal rule at
reltol 1e-3 with steps of at most 0.5 ns (doc/numerics.rst).

The records of the loop (loop_grid, clk_quarter_*, clk_phase_*, clk_late_*, supply_end_*,
wake_1v32_tt, load_step_*, load_stop_ss_cold, start_after_ready_tt, wake_0v95_ss_cold and
vdd_step_*) were run on this cut's controller with every leaf extracted. The others in doc/records (crossed corners,
numerics and xtrtol checks and the mismatch sweep) were made before the loop's rework and were not
run again; they bear on the analog blocks rather than on the loop.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VDD, VSS
     - supply
     - 1.14 to 1.32 V. VDD feeds the slices (VDDS) and, through the power header, the control
       blocks and hs_ctrl (VDDA).
   * - VAES
     - output
     - accelerator rail, 0.68 to 0.80 V under rated load (250 uA at 20 MHz)
   * - VREF
     - input
     - the chip's 0.74 V reference, seen through 1 kohm
   * - CLK
     - input
     - 16 MHz controller clock; a window is 16 cycles (1 us)
   * - RST_N
     - input
     - asynchronous reset, active low; the only way to clear ALARM
   * - PD
     - input
     - power-down, active high
   * - ALARM
     - output
     - headroom, capacity, reference or clock lost; sticky until RST_N
   * - READY
     - output
     - V_AES in band by the counts and ALARM decided; low during wake-up and while a load step is
       re-acquired
   * - CODE[6:0]
     - output
     - slices on, in half-slice steps (0 to 65)

Load contract
-------------

The accelerator is the macro's rated load, and the loop sizes the slices for what it draws. Its
activity may start, stop or change at any time. A step in the load moves the rail before the counts
can show it: V_AES rises towards VDD within a window of a stop, and falls within a window of a
start. From the next window's counts the controller re-acquires. READY falls at the end of the
window whose count error passes 4 counts, the code jumps 16 half slices towards the need and the
search runs again, and READY rises once the counts put V_AES back in band and steady. The table
gives the excursion from the load_step bench at ss_cold, the corner that the loop grid finds
deepest (CI rows ``vaes_min_step`` to ``alarm_quiet_step``; extracted slice array and sensing
core). The clock part, four fifths of the load, stops 0.4 us into window 2 and starts again three
windows later, while the loop is still searching.

.. list-table:: Load steps at ss_cold, 1.14 V (load_step bench)
   :header-rows: 1

   * - Step
     - Excursion of V_AES
     - Windows out of band
     - READY
   * - clock part stops
     - up to 1.05 V, the slices out of saturation (30 to 34 dB in ``make load_stop``)
     - 4, until the restart
     - low from the end of the step's window
   * - clock part starts again (a burst onto the lifted rail)
     - down to 0.61 V (0.52 V at tt and 0.64 V at ff_hot, from the records below)
     - 6
     - back in the eighth window after the step, with V_AES at 0.711 to 0.754 V

READY never stays high with V_AES out of band beyond the window of a step and the one after it,
and no ALARM is raised at a legal supply. Protection is reduced while V_AES is above its band, for
about as long as the stop lasts plus the re-acquisition (up to eight windows).

READY cannot warn of a step that has not happened yet. An accelerator that waited for READY after
idling still runs its first cycles of a burst out of band: with the data part alone the loop rests
near a quarter of the rated code, and the burst pulls V_AES down within its first window, to as
little as 0.39 V on the model (loop grid case ``start_after_ready``) and to 0.50 to 0.64 V on
transistors (``make start_after_ready`` and the restarts of the load_step runs). Only an accelerator that idles with dummy operations at rated activity stays in band throughout.

``make load_step`` records the same bench at tt and ff_hot (doc/records/load_step_tt.txt and
load_step_ff_hot.txt, extracted). The search during the stop reaches code 8 at tt and code 5 at
ff_hot before the restart, so the burst takes V_AES down to 0.52 V at tt (0.64 V at ff_hot), and
READY is back, in band, eight windows after the restart at tt, as at ss_cold, and four at ff_hot,
with V_AES at 0.703 to 0.776 V while READY is high outside the two windows after each step. ``make load_stop`` stops the clock part for six windows at ss_cold
(doc/records/load_stop_ss_cold.txt): V_AES reaches 1.05 V and the attenuation of the data current
falls to 33 dB in the window after the stop, and the search takes the code from 50 down to 12. After
the restart V_AES falls to 0.58 V, and the re-acquisition, which reads the bleed ring's level
shifter coming back on as a rising rail (its first half count 5, its second 16), steps down once on
the way up, so V_AES is still at 0.64 to 0.71 V, below the band with READY low, when the run ends
4.6 us after the restart; with the former controller it was back at 0.70 to 0.80 V three windows
after the restart. ``make start_after_ready`` wakes the macro at tt with the clock part held back
(doc/records/start_after_ready_tt.txt): the loop rests at code 9 to 10 with V_AES at 0.73 to 0.80 V
and READY rises 6.61 us after PD. The clock part then starts at READY, V_AES falls to 0.50 V within
that window, READY falls at its end, and the re-acquisition brings V_AES to 0.64 to 0.74 V by window
11, with READY still low when the run ends at 12.8 us.

Waking into a supply below the range raises ALARM rather than READY. ``make wake_0v95`` wakes the
macro at ss_cold with VDD at 0.95 V (doc/records/wake_0v95_ss_cold.txt): ALARM is set 2.61 us after
PD falls, at the end of window 2, READY stays low, and the code ends on 62 to 65 with V_AES at 0.59
to 0.61 V.

ALARM is shown down to a VDD of 0.65 V. ``make vdd_step_deep`` steps VDD from 1.20 V to 0.75 and
0.65 V in 100 ns at ss_cold and ff_hot (doc/records/vdd_step_*.txt, extracted slice array and sensing core), and ALARM rises
1.63 to 2.63 us after the step in all four runs, through the target-headroom check. In these runs
the controller is RTL in d_cosim, whose logic levels do not follow VDD, so what they show is the
analog path (rings, level shifters, divider, header) at that supply. SLEEP is a kit gate on VDD fed
by PD and VDDA, and VDDA follows VDD through the closed header, so no power-good threshold holds
the controller in reset during such a step (R35). Below 0.65 V the alarm is not shown.

Operation
---------

After PD falls, the header powers VDDA and a kit gate on VDD senses it. hs_alarm, on the always-on
supply, holds hs_ctrl in reset until two CLK edges after VDDA is up, and ignores hs_ctrl's alarm
request until then, so that flops powering up at random cannot set ALARM. The bias generators
settle within about 0.6 us and the controller counts windows of 16 CLK cycles. Window 0 turns every
unit slice on for its eight cycles, half a window, to charge V_AES. Windows 1 to 5 search the unit
count by successive approximation, bits 16 down to 1. Each search window counts in two halves, and
a bit is kept while the predicted resting count, the second half's bleed count n_b plus three
eighths of its change from the first half, is at most the reference count n_r. The last decision
also rounds the code to the nearest half slice by the size of that predicted error. From window 6
the code tracks on whole-window counts with a quarter of the change from the last window added, one
slice per window while n_b and n_r differ by more than four counts and half a slice while they
differ by more than two, and never a whole slice against the last step. The tracking windows after
the search count in two halves as well, for as long as they step, with their whole-window counts
the sums of the halves; they judge the level that the halves point to, and they and the window
after them take half a slice at most. Window 6 decides the headroom check on its own. READY rises
at the end of a tracking window only if no check has failed, n_b is within READY's band of n_r and
the rail is steady: within three counts of the last window's n_b, or in a window that counts in
halves with the level that its halves point to in the band too. READY falls when n_b and n_r leave
the wider outer band. The band is 3 counts in and 4 out where n_r is 50 or more, as at ff_hot, and
4 and 5 below, as at tt and ss_cold, where a count is a smaller step of V_AES: about 30 mV in and 38
mV out at each corner. READY's first chances are the ends of windows 6 and 7, 6.6 and 7.6 us after
PD falls. A count error beyond 8 in two tracking windows, or beyond 24 in one, starts a
re-acquisition: the code jumps 16 half slices towards the error and the search runs again from
there, with READY low until it ends in band. After a jump down, which follows a load that stopped,
that search decides on the whole change of its halves, because a light load slows the rail.
doc/loop.rst derives these rules from the plant. CLK must run at wake-up, or hs_ctrl stays in reset
and READY stays low.

Keep PD high until VDD is within 1.14 to 1.32 V, or pulse RST_N once it is, because a wake-up while
VDD is still below the range sets ALARM and only RST_N clears it.

The bleed ring and its bank run on V_AES. They are both the loop's sensor and a fast local load
that damps V_AES between code steps. The reference ring runs on VREF and the divider ring on an
rppd divider at 0.745 VDD. All three counted rings are one cell, so their comparison follows corner,
temperature, load and slice count. ALARM is set when n_b passes n_d in window 6 or in two consecutive windows after it
(headroom), when n_d falls below n_r in two consecutive windows (target headroom), when the code
is at its top and n_b stays below n_r (capacity), when n_r is below its floor or above its ceiling
(VREF lost, or CLK slowed about three and a half times or more), when any count
saturates, or when the active bleed counter reaches 512 edges because CLK has stopped (the
watchdog, which needs no CLK).
ALARM lives in an always-on flop that only RST_N clears.

The headroom alarm is held off while n_d exceeds n_r and the code stepped down in the previous
window or a search is running. When the accelerator stops at a legal supply the surplus slice current lifts V_AES above
VDIV for many windows while tracking sheds the surplus, and without the hold-off that would latch a
false ALARM. The target-headroom alarm stays active throughout.

Wake-up
-------

.. image:: wakeup_tt.png
   :alt: V_AES, CODE, READY and the load and pin currents from PD falling at tt

``make plots`` runs bench/wakeup_plot.sp (the regulate stimulus at tt, through signoff, so with the
extracted slice array and sensing core) and redraws the plot with scripts/plot_wakeup.py; the plot
shown was drawn before the loop's rework and was not redrawn. PD falls at 0.2 us. In the plot
window 0 runs every unit slice for a whole window and V_AES overshoots to about 1.1 V, which is why
the headroom check waits for window 6, and the former search tries 16, 8, 12, 14 and 13 units and
ends on 12 (code 24). On this cut window 0 lasts half a window and lifts V_AES to 0.97 V at tt; the
regulate bench there tries 16, 8, 12, 14 and 13 units, keeps 12, and the last decision rounds to
code 25. READY rises at the end of window 6, 6.61 us after PD falls, as that window steps to 24, and
window 7 steps back to 25. From there to the end of the run at 12 us V_AES stays at 0.703 to 0.767 V and READY does
not fall (CI run). The pin current stays flat while the load draws its 20 MHz pulses.

CLK's phase against PD and the load is free in use. READY's first chances are the ends of windows
6 and 7, 6.6 and 7.6 us after PD, so a wake-up whose search ends a half slice off still meets 8 us
once the first tracking window has stepped. The rated-load wake-up on transistors, every leaf
extracted:

.. list-table::
   :header-rows: 1

   * - CLK's first edge
     - Runs
     - READY from PD
     - V_AES from READY on
   * - the bench's phase
     - CI: tt, ss_cold, ff_hot, tt with 1.32 V
     - 6.61 us at all four
     - 0.693 to 0.784 V
   * - 15.6 ns later
     - ``make clk_quarter``: the same four
     - 6.57 us at all four
     - 0.691 to 0.784 V
   * - 31.25 ns later
     - ``make clk_phase``: the same four
     - 6.58 us at all four
     - 0.702 to 0.766 V
   * - 47 ns later
     - CI (row ``wakeup_clk_late``) and ``make clk_late``: the same four
     - 6.60 us at all four
     - 0.705 to 0.777 V

READY does not fall in any of them. ``make supply_ends`` runs the other supply ends of each corner
(tt with 1.14 V, ss_cold with 1.20 and 1.32 V, ff_hot with 1.14 and 1.20 V) at the bench's phase
and 47 ns later (doc/records/supply_end_*.txt): READY rises at 6.60 to 6.61 us in nine of the ten
runs, and at its second chance, 7.61 us, at ss_cold with 1.32 V at the bench's phase, where the
search ends a half slice low and window 6 steps. V_AES stays at 0.699 to 0.771 V from READY on and
READY does not fall.

Results
-------

The README's results table holds every row of the specification and of the project, with its
limit, figure, run and whether the figure comes from the extracted layout or the schematic. The
figures below come from the same clean-clone CI run.

Every attenuation figure runs the controller as RTL in d_cosim, which draws nothing, so its own
current is left out. The attenuation of the whole macro with its controller's current is not shown;
its 20 MHz line alone is 38.0 uA by the bound of row ``ctrl_line`` (Overhead).

V_AES budget
------------

V_AES is set by the loop to where the bleed ring counts as fast as the reference ring, within the
tracking deadband of two counts. The edges bench starts the macro settled at the lowest and the
highest code at which the loop rests at each corner, and measures V_AES and the attenuation over
ten load periods with the code held (extracted, nominal devices). CI now runs the two cases
that bound the rows ``vaes_min_edges``, ``vaes_max_edges`` and ``attenuation_edges`` (ff_hot at its
lowest code, ss_cold at its highest). Their V_AES figures in the table are unchanged in the CI run
of this cut, with every leaf drawn, and the attenuation at ff_hot's lowest code rose from 50.3 to
51.5 dB. The other entries come from an earlier CI run that ran all six, with the bias generators,
header, level shifters and V_AES capacitor still schematics.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - resting codes, lowest and highest
     - 25, 26
     - 51, 54
     - 14, 15
   * - count error at those codes (bleed less reference)
     - -1.8, +0.7
     - -1.2, +2.2
     - -2.2, +1.0
   * - load ripple within a window, peak to peak
     - 45 to 46 mV
     - 55 to 60 mV
     - 45 to 47 mV
   * - resting point across the deadband (mid-ripple, lowest to highest code)
     - 20 mV
     - 25 mV
     - 33 mV
   * - V_AES extremes
     - 0.704 to 0.770 V
     - 0.705 to 0.788 V
     - 0.695 to 0.774 V
   * - attenuation at 20 MHz
     - 60.8 to 66.9 dB
     - 61.9 to 67.4 dB
     - 51.5 to 60.5 dB

The codes were chosen on the schematic sensing core. With the drawn core the count error at code 54
(ss_cold) and code 14 (ff_hot) lies just beyond the two-count deadband, so the loop would step away
from them and these two runs bound the resting range from outside. The band holds at every corner
with the loop at either edge, but the margin is below the 20 mV that we aim for: 15 mV at the
bottom (ff_hot) and 12 mV at the top (ss_cold). At ff_hot a half slice moves V_AES by about 30 mV,
because the bleed bank reaches only 0.35 mS there, so the loop's resting point is coarse. At
ss_cold a half slice moves the count by less than one, so the deadband spans four codes, and the
ripple is largest there. These runs use nominal devices. The detector's offset over mismatch is
5 mV sigma in VDD on the drawn core, about 3.7 mV at the ring supply, so at three sigma the top of
the band at ss_cold would reach 0.80 V. ``make vaes_mismatch_sweep`` holds the same codes over ten
mismatch samples (doc/records/vaes_mismatch_sweep.txt). The bottom stays at 0.691 V or more at
ff_hot. At the top, two samples at ss_cold reach 0.801 and 0.804 V at code 54, but in both the count
error there is +3.2 to +3.4 counts, beyond the deadband, so the loop would step down from that code;
the samples whose count error lies inside the deadband reach at most 0.784 V. A sweep that finds
each sample's own highest resting code is still to be built (signoff/pending).

While READY is high the counts bound V_AES as well. READY rises only with the count error within
three counts and falls beyond four at ff_hot, and within four and beyond five at tt and ss_cold,
where a count is 7.7 and 7.3 mV, so with READY high and the loop steady V_AES lies within about
30 mV and half the load ripple of the target: 31 mV and 23 mV at ff_hot, down to 0.683 V from its
0.737 V target, and 31 mV and 23 mV at tt. The regulate bench holds the whole wake-up to the band
from READY's first rise to 12 us at every corner, at tt with 1.32 V and at tt with CLK's first edge
47 ns later (rows ``vaes_min``, ``vaes_max``, ``ready_falls`` and their ``_1v32`` and
``_clk_late`` rows), with the search's last step and the first tracking steps inside that span.

Slice saturation
----------------

Both devices of every slice must stay in saturation across the band, or the array's output
resistance collapses and the attenuation with it. The saturation bench (bench/saturation.sp, row
``slice_saturation``) takes the operating point of a unit slice on both extracted bias generators
with V_AES held at 0.68 and 0.80 V, and reads Vds - Vdsat of MT and MC from the PSP model's own
saturation voltage. The smallest margin (CI run) is on MC at ff_hot and 0.80 V, where VBC is highest,
and on MT at ss_cold and 0.80 V, where VDD is lowest:

.. list-table::
   :header-rows: 1

   * - Corner
     - MT at 0.68 / 0.80 V
     - MC at 0.68 / 0.80 V
   * - tt, 1.20 V
     - 60.3 / 57.3 mV
     - 163.6 / 45.1 mV
   * - ss_cold, 1.14 V
     - 30.1 / 27.8 mV
     - 187.0 / 68.3 mV
   * - ff_hot, 1.32 V
     - 110.9 / 107.2 mV
     - 140.6 / 22.4 mV

The unit slice stands for the array, because every slice sits at the same bias. A VBC that sags
(the planted fault ``bias_casc_low`` puts it at 0.19 V) drives MC 123 to 234 mV into triode, while
the attenuation still reads about 47 dB, so this row and not the attenuation rows guards the
cascode bias.

Power-down
----------

In power-down the slices, bias generators and rings are off and the header opens VDDA. Every
current of the VDDA domain (controller, level shifters, ring enables) must pass the header, so the
powerdown bench (bench/powerdown_bound.sp) holds VDDA at 0 V, where the header leaks the most, and
reads an upper bound of the macro's current. ``make powerdown_controller`` runs the same stimulus
with hs_ctrl on its 11,040 kit-cell transistors behind the header (doc/records/powerdown_controller_ff_hot.txt).

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once, outside CI and without mismatch, at
crossings that the specification's ranges allow: slow transistors hot at 1.14 V (ss_hot), fast
transistors hot at 1.14 V (ff_hot_low), fast transistors cold at 1.32 V (ff_cold), and the
passives against the transistors (ss_cold with best-case passives, ff_hot with worst-case ones).
The records are in doc/records/crossed_*.txt, all on the extracted slice array and sensing core.
signoff also holds each detector run to the VREF-lost row, which does not apply with VREF present,
so those five records end with exit status 1; their own figures show no alarm.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VBP, VBC settled
     - detector at V_AES 0.80 V (n_d less n_b)
     - trip
     - slices, V_AES 0.68 and 0.80 V
   * - ss_hot
     - 475, 691 ns
     - no alarm (6 counts)
     - 979.1 mV
     - 66.7, 59.2 dB
   * - ff_hot_low
     - 253, 403 ns
     - no alarm (5 counts)
     - 986.2 mV
     - 56.6, 43.1 dB
   * - ff_cold
     - 162, 254 ns
     - no alarm (23 counts)
     - 987.0 mV
     - 55.1, 52.6 dB
   * - ss_cold_bcs
     - 367, 500 ns
     - no alarm (8 counts)
     - 976.3 mV
     - 62.1, 59.7 dB
   * - ff_hot_wcs
     - 233, 392 ns
     - no alarm (16 counts)
     - 990.6 mV
     - 61.1, 56.0 dB

Every block works at every crossing and holds its rows. The tightest cases are the slice array at
ff_hot_low with V_AES at 0.80 V, where fast slices at the lowest supply leave the cascode little
headroom and the attenuation falls to 43.1 dB against 53.0 dB at ff_hot, and the reference ring at
ss_hot, which runs at 35 MHz on 0.74 V, 3 MHz above what the controller's acknowledge needs.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - First-cut figures (schematic)
   * - hs_slice
     - MT 32u/0.5u in 2 um fingers, MC 20u/0.5u in its own well, PMOS pass from VBP on a local
       ENB, pull-ups on EN and PDB
     - 13.6 uA at ss_cold, 26.1 uA at tt, 44.6 uA at ff_hot (all 33 on, V_AES 0.74 V)
   * - hs_slices
     - 32 unit slices and one half-weight slice, one instance each
     - output conductance 5.3 to 18 uS at 1 kHz and 24 to 80 uS at 20 MHz; 0.09 to 0.19 pF from
       V_AES to VDD
   * - hs_vaes_cap
     - 80 cap_cmim plates of 50 x 50 um
     - 300 pF, 0.2 mm2
   * - hs_bias_top
     - self-biased NAND (MP1 18u/0.5u, two series NMOS 0.8u/1u), PDB input, 10 pF to VDD
     - 15.6 uA at tt; VBP 0.67 to 0.93 V
   * - hs_bias_casc
     - self-biased inverter (1.2u/0.5u, 0.9u/1u), PDB pull-up and switch, 10 pF to VSS
     - 10.2 uA at tt; VBC 0.50 to 0.59 V
   * - hs_ring
     - enable NAND and two inverters, 0.53u/0.265u at L = 1.68u, 4.1 um2 of gate
     - 61 MHz and 1.9 uA at 0.74 V, tt
   * - hs_sense
     - bleed ring, bank (the ring's devices 40 times), reference ring, divider ring, divider,
       9.7 pF on VREF (four 40 x 40 um units)
     - bank 58 uA at ss_cold and 94 uA at ff_hot (0.35 mS)
   * - hs_divider
     - 13 unit rppd segments of 2 x 29.4 um (3.85 kohm each), 3 above VDIV and 10 below, 9.7 pF
     - 24 uA at 1.2 V; trip of the drawn core at 983 mV mean (tt)
   * - hs_lshift
     - cross-coupled level shifter, 0.6u input NMOS, 0.3u/1.2u loads
     - 2.9 to 5.2 uA; toggles at 0.63 V input swing
   * - hs_header
     - PMOS 130u/0.13u in 52 fingers
     - 1.8 mV at 120 uA (tt); 0.78 uA off at ff_hot
   * - hs_ctrl
     - SystemVerilog, 11,040 transistors after synthesis on the kit's cells
     - see the controller section

The block figures come from characterization decks of the schematic netlists run by hand at each
corner while the blocks were sized; the testbench figures in the README come from `signoff` runs.

Layout
------

Every analog leaf is written by a short Magic Tcl script on the kit's device generators
(layout/CELL.tcl). `make` writes their GDS into build/gds and their extracted netlists into
build/pex. Each has its own configuration of kind analog (signoff/CELL.toml), which checks DRC in
the kit's KLayout deck, matches the layout against its schematic in LVS and simulates the block's
locked row on its extracted netlist. All pass except one recommended rule on the V_AES capacitor
(below).

.. image:: hs_slices_layout.png
   :alt: the slice array, whole and its left end enlarged

The slice array is one row of 33 slices (32 units and the half slice) with a dummy column at each
end, 576 x 20 um. MT's fingers alternate between the VDD bus on Metal2 and a strap for SRC, MC sits
in its own n-well tied to SRC, and VBP, PDB, VBC and VAES run as Metal3 buses along the row. The
extraction gives 0.07 fF from VAES to VDD (the budget is 1.5 pF) and 229 fF of wiring on VAES, most
of it to VBC. The slices bench (signoff/hs_slices.toml) drives the extracted array from its bias
generators at V_AES of 0.68 and 0.80 V with every slice on, and reads 53.0 to 65.3 dB at 20 MHz
(signoff run of that configuration, extracted). The picture is made by ``make plots``.

.. image:: hs_sense_layout.png
   :alt: the sensing core: counted rings in common centroid inside the bank, divider and decoupling capacitors

The sensing core is 170 x 186 um, most of it the two 9.7 pF capacitors. The three counted rings sit
in common centroid in two rows inside the bank's rows, which act as their dummies. Row 6 holds the
NAND halves of the bleed, reference and divider rings in that order, and row 5 the inverter halves
in the opposite order, so each ring's two halves are point-symmetric about the array centre and a
linear gradient in x or y moves all three rings alike. Each ring's nand and OUT nodes cross a
15.6 um channel between the rows on Metal2 drops and Metal5 lines of equal length, with grounded
lines and walls between different rings. The wiring is 5.2 to 5.3 fF on OUT and 6.8 to 6.9 fF on
nand, and the rings match within 0.15 fF node for node. Where the diagonal rings must cross each
other the coupling between two rings reaches 0.031 fF, a tenth of what locked the rings in the
first drawing. The rings run at 49.6 MHz at 0.74 V at tt, 40.8 MHz at ss and 0 C, and 54.3 MHz at
ff and 100 C (hand runs of the extracted netlist). The divider is one row of 15 rppd segments of
one width with R1's three segments spread among R2's ten and a grounded dummy at each end. Over 30
mismatch samples at tt the drawn core trips at 983 mV mean with 4.72 mV sigma (CI run of
signoff/hs_sense.toml, extracted).

.. image:: trip_tt.png
   :alt: histogram of the detector's trip over 30 mismatch samples at tt

The histogram is drawn by ``make plots`` from a run of the trip bench in signoff/hs_sense.toml at
tt, the same 30 samples as that configuration's CI run.

Note that a ring's NAND half holds one stage and its inverter half two, so the two halves do not
weigh equally in its period, and an x gradient between the bleed and divider rings leaves a small
residue.

.. image:: hs_vaes_cap_layout.png
   :alt: the V_AES capacitor, ten by eight cap_cmim units inside a substrate ring

The V_AES capacitor is one array of 10 x 8 cap_cmim units of 50 x 50 um, 523 x 429 um in all. VAES
is a TopMetal1 strap along the top that reaches each column's top plates, VSS a Metal5 strap along
the bottom on the bottom plates, and a p+ substrate ring on VSS surrounds the array. The extraction
holds the 80 units and 0.55 pF of wiring, 301 pF in all at tt. With the drawn capacitor the slices
bench reads 51.9 dB (ff_hot, V_AES 0.80 V) to 64.6 dB (signoff run of signoff/hs_vaes_cap.toml,
extracted). The array holds 200,000 um2 of MIM, over the kit's recommended 174,800 um2 per chip
(rule MIM.gR), and 300 pF of cap_cmim needs that area however it is drawn. The bias generators
(13,448 um2) and the sensing core's decoupling (12,800 um2) add to the chip's total. The rule stands
in signoff/pending, since only part of the capacitance from another device (MOS capacitance under
the MIM, for example) would meet it.

.. image:: hs_bias_top_layout.png
   :alt: the VBP generator with its four decoupling units

.. image:: hs_bias_casc_layout.png
   :alt: the VBC generator with its four decoupling units

Each bias generator is a small transistor block at the lower left of its 2 x 2 array of 41 x 41 um
cap_cmim units, 101 x 90 um (VBP) and 96 x 90 um (VBC). The top plates are strapped on TopMetal1
and the bottom plates on Metal5, to VDD for VBP and to VSS for VBC. hs_bias_top's diode MP1 is
drawn with MT's generator settings (nine fingers of 2 x 0.5 um, gate strip below), so that the
diode and the 33 devices it mirrors into are alike in finger, length and orientation. hs_bias_casc's
MP1 keeps its own size and MC's gate orientation. Their wiring is 113 fF and 44 fF. VBP settles
within 5 mV in 200 to 430 ns and VBC in 327 to 592 ns after PD falls (signoff runs of
signoff/hs_bias_top.toml and signoff/hs_bias_casc.toml, extracted).

.. image:: hs_lshift_layout.png
   :alt: the level shifter, two halves mirrored about the centre

The level shifter is one 5.6 x 5.9 um cell, used for all three rings. Its two halves are mirrored
about the centre line, with the drains facing each other and each drain rising on Metal2 from its
NMOS to its PMOS. Where the two output nodes must cross, both crossings sit on Metal1 1.1 um above
the input wires, which brings the difference between IN's and INB's wiring to 5 aF (363 and
368 aF). The detector bench over the drawn level shifters gives no alarm in 18 runs (three corners,
1.14 and 1.32 V, three mismatch samples, signoff run of signoff/hs_lshift.toml).

.. image:: hs_header_layout.png
   :alt: the power-down header, 52 fingers between the VDD and VDDA buses

The header is one PMOS of 52 fingers of 2.5 x 0.13 um, 28.9 x 10.4 um. VDD runs along the top and
VDDA along the bottom, with the n-well tap strip under the VDD bus. Its wiring is 60 fF.

Overhead
--------

The overhead is every VDD current except the slice array's. The overhead bench (bench/overhead.tcl,
rows ``overhead``, ``ctrl_current`` and ``ctrl_line``) takes it in three transistor runs at tt,
with the figures of the CI run:

.. list-table::
   :header-rows: 1

   * - Part
     - Current
     - How it is run
   * - macro less slices and controller
     - 62.4 uA
     - whole macro settled at rated load with the controller in d_cosim, 1 us, extracted
   * - hs_ctrl's ring parts
     - 23.5 uA
     - the three ring parts synthesized on their own, on pulse clocks at the periods of the macro's
       run (bleed 45.5, reference 47.8, divider 67.4 MHz) through the kit buffer that drives them in
       hs_core, with one select and one clear a window
   * - hs_ctrl's CLK part
     - 25.0 uA
     - the rest of hs_ctrl synthesized on its own, over the sixteen cycles after reset, through a
       kit buffer as its clock tree
   * - total
     - 110.9 uA
     - limit 120 uA

Each ring part draws about 0.14 pC a ring cycle, most of it in the first counter stage and the
select flop's clock. The CLK part draws about 0.4 pC in an ordinary cycle, more in the cycles that
turn the select or see its acknowledge, and 5.0 pC in the read cycle, when the gated
registers take their new values. The sixteen cycles after reset, window 0's eight and the first
eight of window 1, turn the select twice, read window 0 and the first half of window 1, and move the
code from 64 to 32, which are all the events of a search window, so they draw more than a tracking
window, and the figures above are on the high side. The controller draws 48.5 uA against its 40 uA
budget, and the row stands in signoff/pending. The loop's search, re-acquisition and READY logic
took the CLK part from 14.8 to 17.0 uA, and the arithmetic on the half-window counts (the sums of
the halves, READY's band, the search's rounding and the fresh windows' projection) to about 25 uA:
that arithmetic works on the counts as they are selected and cleared, so it switches several times
a window and not only at the read. The CLK part's deck starts from 0 V on every node under reset,
because its operating point no longer converged within the bench's time.

What the controller draws once a window makes lines at every multiple of 1 MHz, 20 MHz among them,
which the attenuation benches do not see because d_cosim draws nothing. The charge beyond the
ordinary cycles, 19.0 pC, bounds that line at 38.0 uA, against the plan's 0.5 uA. That needs under 0.25 pC a window, less than a tenth of
what the read cycle alone takes, so the row is not met. The line is the same in every window and
does not follow the accelerator's data. The ring parts' counting sits at the ring rates and their
halves, not at 20 MHz, except where a ring runs near 40 MHz (the slow corners), whose first
counter stage then toggles near 20 MHz.

The kit's Liberty gives about 30 fC a cycle for each flop on CLK, and about 0.5 pC for the 17 of
them, in line with the ordinary cycle on transistors. The flow's vectorless power (Controller) is
not a figure of the controller's current.

Budgets missed
--------------

- The bleed bank gives 0.35 mS at ff_hot against the planned 1 mS, because this ring's current
  rises only about 4 % per volt near 0.74 V. Reaching 1 mS would take about 115 rings' worth,
  170 uA at ss_cold, which leaves the slices almost no spare current there. The half-slice step
  at ff_hot therefore moves V_AES by about 30 mV instead of 15 mV.
- The reference ring draws 2.4 uA at ff_hot against 2 uA, so its drop across the 1 kohm is 2.4 mV.
- The divider ring's level shifter draws 5.2 uA at ff_hot against 4 uA.
- VBC settles in 594 ns at ss_cold against the 500 ns budget (the limit is 1 us).
- The header leaks 0.78 uA at ff_hot against its 0.7 uA share of the power-down budget.
- The drawn rings run at 49.6 MHz at 0.74 V (tt) against the 60 to 100 MHz budget, because the
  common-centroid crossing adds 3 to 4 fF to nand and OUT besides the long-gate devices' own poly.
  At ss_hot the reference ring runs at 35 MHz, 3 MHz above the acknowledge's need.
- hs_ctrl draws about 19.0 pC once a window beyond its ordinary cycles, against the 0.25 pC
  budget, so the bound on its line at 20 MHz is 38.0 uA against 0.5 uA (row ``ctrl_line``, see
  Overhead), and 48.5 uA in all against its 40 uA (row ``ctrl_current``).

Controller
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - window
     - 16 CLK cycles; counts from the end of cycle 12 of one window to cycle 12 of the next;
       window 0 starts at cycle 8 after reset and so lasts 8 cycles
   * - search windows
     - 1 to 5, counting cycles 5 to 12 after five cycles of settling; the tracking windows after
       a search count the same two halves and add them, up to the first that takes no step
   * - READY band
     - in at 3 counts or less, out beyond 4; 4 and 5 where n_r is below 50
   * - tracking deadband
     - 2 counts
   * - n_r floor
     - 16 counts (8 in the search windows)
   * - n_r ceiling
     - 127 counts (63 in the search windows)
   * - watchdog
     - top bit of either bleed counter, set at 512 edges (5 to 15 us of a stopped CLK)
   * - counters
     - 10-bit ripple, two per ring, stopping at 512

A ring must give two edges within one CLK period (above about 32 MHz) for its count to be
acknowledged in time; a slower ring reads as zero, which raises ALARM.

Each ring clocks one flop besides its active counter. That flop takes the window select on the
ring's falling edge and so has half a ring period, about 10 ns, to settle before an AND gate passes
the ring clock to one counter or the other, and the select changes only while the ring clock is
low, so the gated clocks cannot glitch. The acknowledge returns to CLK through two flops. The
registers that change once a window (window, code, EN, READY, the alarm request and its filters,
and the observed counts) are clocked through the kit's latch clock gate sg13g2_lgcp_1, so only 17
flops and that gate see every CLK edge.

hs_ctrl sits behind the header and powers up with VDDA. Its reset comes from hs_alarm on VDD, which
releases it on the second CLK rising edge after the kit gate XSLEEP sees VDDA above about half of
VDD, and hs_alarm's own flop takes no alarm request before that. bench/powerup.sp shows the alarm
path on transistors waking from PD at every corner with its flops started towards an alarm
(row ``powerup_alarm``). The two always-on release flops add about 84 nA at ff_hot in power-down.

hs_ctrl is placed and routed by the kit's stock ORFS flow (flow/, bench ``ctrl_flow``), with CLK at
16 MHz and each ring clock as a clock of its own at 100 MHz, the top of the ring budget, well above
the drawn rings' rate. The clocks are asynchronous to each other, and both the slow and the fast
corner carry a 5 % derate. The figures come from the ctrl_flow bench of the CI run.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - core
     - 55,700 um2, about 236 x 236 um
   * - cells
     - 27,093 um2, 49 % of the core
   * - routing
     - 0 DRC and 0 antenna violations
   * - setup slack
     - 4.49 ns slow, 4.79 ns fast (ring clocks)
   * - hold slack
     - 0.247 ns slow, 0.103 ns fast
   * - power, flow estimate
     - 191 uW slow, 296 uW fast

The power figure is the flow's vectorless report with every ring clock at 100 MHz, and about three
quarters of it is the four clock trees. It is not the controller's supply current, which is judged
on transistors (``ctrl_current``). Every ripple stage after the first is clocked by the stage
before it, so the timer leaves these 54 flops unclocked.

The controller bench (bench/ctrl_bench.py, row ``ctrl_bench``) runs the RTL in Icarus through
d_cosim with the fitted model of the macro as its plant, at tt, so that the same wrapper and the
same bridges as in the transistor benches see ring clocks that follow V_AES, VREF and VDD. Its
scenarios and what the CI run gave:

.. list-table::
   :header-rows: 1

   * - Scenario
     - Result
   * - wake-up at 1.20 V
     - READY 6.61 us after PD, no ALARM, V_AES 0.714 to 0.772 V after READY
   * - tracking after READY
     - code 25 to 26 over three windows
   * - wake-ups at 1.14 and 1.32 V
     - READY at 6.61 us and no ALARM at both, V_AES 0.705 to 0.771 V after READY
   * - VDD step to 0.85 V
     - ALARM 2.61 us after the step
   * - VDD falling 20 mV a window
     - ALARM at 0.948 V
   * - VREF lost
     - ALARM 0.61 us after
   * - CLK slowed to a quarter, CLK stopped
     - ALARM 6.26 us and 9.73 us after
   * - PD pulses while alarmed
     - ALARM held, READY low
   * - load clock stopped for ten windows
     - no ALARM, code 26 before the stop and 10 at the restart, V_AES up to 1.04 V while stopped and down to 0.45 V after
       the restart, 0.708 to 0.770 V with READY high, READY back 7.6 us after each step

Model
-----

model/haulshield.va describes the macro as a handful of equations. The slice array is a current
source from VDD into V_AES, sized by the code, whose unit current follows a power law of VDD and
whose saturation knee follows VDD minus V_AES. A coupling admittance, which rises as V_AES nears
the cascode's saturation limit above VBC, sets what reaches the pin at 20 MHz. The 300 pF holds
V_AES, the bleed ring and bank draw a power law of V_AES, and the three rings are phase
oscillators, integrated with ddt, whose frequency follows their own supply and whose clocks are a
tanh of the phase's sine. The model bench (bench/model.py, row ``model_agreement``) fits every
parameter in the same run from DC and AC runs of the extracted slice array with its bias
generators and from ring runs of the extracted sensing core, then drives the model and the
extracted macro with the same load at code 25 (CI run, tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - attenuation at 20 MHz, extracted macro
     - 65.3 dB
   * - attenuation at 20 MHz, model
     - 66.2 dB
   * - difference
     - 0.85 dB (limit 2 dB)
   * - V_AES, extracted macro and model
     - 0.732 and 0.731 V
   * - model's attenuation with VDD falling and V_AES held at 0.74 V
     - 65.1 dB at 1.20 V, 32.9 dB at 0.80 V

.. image:: attenuation_ac_tt.png
   :alt: attenuation against frequency of the extracted slice array and of the model at tt

``make plots`` also runs bench/attenuation_ac.py (sweeps/sweeps.toml), which fits the model at tt
and then sweeps, with ngspice's .ac, the extracted slice array with its bias generators and the
V_AES capacitor and the model with its bleed and level-shifter terms set to zero, every slice on
and V_AES held at 0.74 V. At 20 MHz they read 60.1 and 60.3 dB, and they agree within 0.7 dB from
2 to 40 MHz. Above about 60 MHz the model reads low, by 2.3 dB at 100 MHz and 4.6 dB at 500 MHz,
because its coupling is one admittance fitted around 20 MHz.

.. image:: knee_model_tt.png
   :alt: the model's attenuation and code against VDD at tt, V_AES held at the loop's target

The plot is drawn by ``make plots`` from a run of the model bench at tt. The model's attenuation
stays above 20 dB down to 0.80 V at tt, the bottom of the sweep, so the
knee against VDD lies below it; the alarm at 0.91 to 0.95 V comes well before it. The model's own
attenuation is a project row (``model_attenuation``, at least 34 dB at tt), because the agreement
row refits the model from the same netlists and cannot see a circuit fault. The planted V_AES
capacitor fault (its multiplier left at 1) fails it; a cascode bias generator whose output sits
at 0.19 V does not, since the capacitor against the top devices alone keeps 47 dB
(signoff/pending).

Correlation
-----------

meas/correlation.py takes the pin current of N load cycles at M positions each and the Hamming
weight of each cycle's word, and returns the Pearson correlation over the cycles at each position
and its peak magnitude. The correlation bench drives the fitted model at tt with 10,000 fixed-seed
random 16-bit words, one per 50 ns cycle of a load sized like the bench load (250 uA at 0.74 V,
four fifths clock), adds 1 uA rms of fixed-seed noise to the pin current and to the load current,
and compares the two peaks. The CI run gave 0.094 with the macro against 1.000 for the unprotected
load, a ratio of 0.094 (stretch row ``correlation_stretch``, at most 0.1).
