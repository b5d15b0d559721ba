Design failures
===============

Each entry is a failure met while building the macro: what was seen, why, and what changed.

Slice gate switch too slow at ss_cold
  An NMOS pass device from VBP to MT's gate, driven by EN, was the first gate switch. At ss_cold
  VBP is 0.67 V and EN 1.14 V, so with about 0.68 V of body bias the device stayed in weak
  inversion and MT's gate needed about 1 us to settle, dragging VBP with it. The slice now passes
  VBP through a PMOS on a local ENB, which settles in 10.6 ns at ss_cold.

Crowbar current in the slice's local inverter during power-down
  The local ENB inverter sits on the always-on VDD while EN comes from VDDA, which collapses in
  power-down. With EN floating at 0.3 to 0.5 V the inverter drew 18 to 242 uA at ff_hot. An
  NMOS on PDB in series with the inverter's pull-down now opens its path in power-down.

Wide single fingers moved the PMOS threshold
  A 24 um single-finger PMOS has a threshold of 0.35 V against 0.275 V for 8 um fingers at ff_hot,
  so the bias diode and MT no longer mirrored (17 uA where about 44 uA was expected). Both now use
  2 um fingers.

Slice array output resistance at 20 MHz
  With 2 pF on each bias line the array looked like 4.5 to 10.6 kohm at 20 MHz, because V_AES
  couples into VBP and VBC through the cascode and overlap capacitance and the 33 MT gates turn
  that into output current. Each bias line now carries 10 pF, at the cost of a slower start-up
  (VBC settles in 594 ns at ss_cold).

Bleed bank as a multiplied ring instance
  The bleed bank was first one instance of hs_ring with m=40 inside hs_sense. At the top level of
  a deck ngspice takes that m as a multiplier, but inside a subcircuit it passed m to hs_ring as a
  parameter, which the ring does not declare, and stopped with "0 formal but 1 actual params". The
  ring decks run by hand had the instance at the top level, so only the whole-macro deck showed it.
  The bank is now hs_ring's own devices with m=40, in a subcircuit hs_bank of hs_sense.

Load word times rounded to four digits
  The load's drive waveforms were first written with four significant digits. Past 10 us a 1 ns
  edge disappeared in the rounding and ngspice reported non-increasing PWL points. The generator
  now writes times in nanoseconds with one decimal.

Measure arithmetic reported as failed
  ngspice printed its .meas results twice, and in the second pass every `.meas ... param=` line
  read "failed" even where the first pass had a value. The benches now do their arithmetic with
  `let` in the control block, on measures taken there.

Stale frequencies in the trip search
  In the bisection loop of the trip bench, `let` of a measure result updates a vector that
  survives into the next step, so a measure that failed left the previous step's frequency in
  place. Both frequencies are now cleared before each step's measures and checked afterwards, and
  a trip outside the search range prints no figure.

Trip bench time step
  The trip bench first ran with a 20 ps print step, which ngspice also takes as its largest time
  step, and took 130 CPU-seconds a run. With 0.5 ns it takes about 10 s, and the trip moved by
  0.3 mV.

Measure windows for the slow rings
  The frequency windows of the first trip bench were too short for the rings at ss_cold and for
  the divider ring near 0.95 V, and the measures fell out of their interval. The windows are now
  420 ns long after a 150 ns delay, and the divider starts from its loaded value, because it
  settles with a time constant near 90 ns.

Controller vectors in the wrong bit order
  The first whole-macro decks listed the d_cosim input and output nodes least significant bit first.
  d_cosim takes each vector most significant bit first, so CLK landed on a code input and every
  count read zero. The A-device lines now list din[13] down to din[0] and dout[71] down to dout[0].

Ring clocks counted twice through the input bridge
  With different in_low and in_high levels, adc_bridge passes each clock edge through the unknown
  state, and Icarus counted 0 to X to 1 as two edges. Both levels are now equal.

Wide output port hung the Icarus link
  A 72-bit output port made ngspice's Icarus shim spin without producing outputs, because it keeps
  each port in 32-bit words. The wrapper now drives three output ports of at most 32 bits, which
  the A-device still lists as one run of 72 nodes.

Controller without a reset edge at time zero
  Inputs given values in their declarations never produced a reset edge in Icarus, so the watchdog
  stayed unknown and READY never rose. The bench inputs now start unknown and reset is applied at
  1 ns or later.

Alarm latch lost its reset in synthesis
  Yosys with read_slang turned the latch-based alarm into a plain latch whose data and enable race
  when RST_N is released, which could raise a false alarm. hs_alarm is now a flop clocked by the
  set request, with its reset on RST_N.

Supply-dip case passing for the wrong reason
  The first dip case slowed the divider ring so far that its acknowledge came late and the count
  read as zero, so the alarm came from the missing count and not from the dip. The dip is now
  smaller and the case checks that n_d is a real count.

Knee alarm flag at the stop point
  The knee bench stops where ALARM rises, and its first alarm flag took the largest ALARM level up
  to the last timepoint, which the measure window missed by rounding. Every run then reported no
  alarm. The flag now comes from the run ending before its full length, and the supply at the alarm
  is read one nanosecond before the end.

XSPICE instances tripled the time steps
  Every whole-macro deck took about three times the timepoints it needed, because ngspice lowers
  trtol to 1 for the whole circuit when a deck holds any XSPICE instance. Each deck with d_cosim now
  sets xtrtol=7, which doc/xtrtol.rst checks against a run without it.

Settled starts began with every slice on
  The settled decks deposit the tracking code one CLK edge after hs_ctrl leaves reset, and until
  then the slices saw the reset state, 32 units on. At ff_hot that lifted V_AES by about half a
  volt before the deposit, and the step bench saw 0.80 V instead of 0.74 V just before its step.
  The cosim wrapper now drives the settled code's enables from time zero.

Slice array wires and DRC
  The first slice layout drew wires only to their centre lines, which left narrow metal1 junctions
  at corners (M1.a), and wires drawn out from gate-pad centres came within 0.14 to 0.16 um of
  neighbouring metal (M1.b). The tap strips stopped 0.2 um from the n-well edge where 0.24 um is
  needed (NW.e), and a gate-tie via in the dummies sat next to the generator's own via (V1.b).
  Wires now have square ends and stop at the pad centres, taps are inset by 0.35 um, and the
  dummies tie their gates on metal2.

Top-level labels without metal under them
  Magic moved the port labels of the slice array to "space", because the top cell had no paint
  under them, and LVS found no ports. Each label now sits on a small metal pad in the top cell.

Delay chain on VDDA as the controller's power-good
  A chain of kit delay cells on VDDA was tried first as the release of hs_ctrl's reset, to avoid
  leakage on the always-on supply. On transistors its output rose with the 2 ns VDDA ramp and
  released the reset after 0.3 ns. The release is now two always-on CLK flops behind a kit gate
  that senses VDDA.

alarm_set pulse with the reset held
  In the power-up bench alarm_set reached 0.66 VDD while VDDA ramped, even with hs_ctrl's reset
  held, because the flops' outputs follow their own supply before the reset takes hold. alarm_set
  is now gated by the reset, and hs_alarm ignores it until the release.

Power-up bench time step
  The header's inrush through the 0.5 ohm supply stopped the power-up bench with "timestep too
  small" on the supply node at reltol 1e-3. The deck runs at reltol 1e-4.

Power-up bench start state
  The flops start 50 mV towards a one from .ic, and at ff_hot that lead leaked away within about
  300 ns, so the old reset scheme no longer failed when PD fell at 300 ns. PD falls at 150 ns.

Release flops never reset in the RTL bench
  With sleep already high at time zero, the release flops' asynchronous clear saw no edge and
  hs_ctrl stayed unknown. The bench starts VDDA unknown, so that sleep has an edge.

Magic's extraction one device a finger
  Magic writes every finger of a multi-finger transistor as its own device, so the extracted slice
  array had 1,051 devices against the schematic's 264 and the sensing core 352 against 32, and the
  whole-macro benches slowed down accordingly. The build now merges fingers that share gate, bulk
  and both channel nets into one device with the schematic's total width and finger count
  (scripts/merge_fingers.tcl), and signoff simulates that netlist. The slice bench reads 1.5 to
  2 dB more attenuation on it than on the per-finger netlist, because the kit's model spreads a
  device's fringe capacitance over its fingers while separate one-finger devices each carry it whole.

Extraction of a netlist that the configuration already names
  signoff extract stopped with "there is no file" on a clean build, because the block's
  configuration names the merged netlist that the extraction is about to make. The build extracts
  with -D extracted=, which takes that entry away.

Planted layout fault caught by the build
  With the extraction in the build, the planted well fault broke `make layouts` in signoff's copy,
  which is no catch. The fault rebuilds only the GDS, and signoff's LVS finds it.

One cap_cmim of 80 x 80 um
  A single MIM may not exceed 5625 um2 (MIM.g), and the kit's generator clamps a side at 30 um.
  Each 9.7 pF decoupling capacitor of the sensing core is four 40 x 40 um units, in the schematics
  too.

NMOS of 0.265 um width
  The generator centres the channel and draws 0.27 um, which LVS refuses as more than 1 % off. The
  layout script trims 5 nm off the channel and the diffusion edge next to it.

First DRC of the sensing core
  Taps were painted without diffusion around their contacts (Cnt.c, Cnt.g2), lone via pads were
  below the Metal2 and Metal3 area minimum, capacitor straps sat too close to the plates (M5.f,
  TM1.b), and one Metal4 sliver remained. All were redrawn.

Wire loads that LVS cannot match
  signoff reads the kit's cparasitic estimates as ideal capacitors and refuses a schematic that holds
  them. The sensing core's netlist takes hs_ring without its two estimates (build/layout/hs_ring.spice),
  and hs_divider and hs_bank no longer carry theirs, since the extracted capacitance replaces them.

Rings slowed and locked by their wiring
  The first sensing core split each counted ring into a NAND half and an inverter half placed in
  common centroid five slots apart, joined by long Metal5 tracks. That put 13 to 16 fF on each ring
  node, and the rings ran at 29 MHz at 0.74 V against 63 MHz on the schematic, below the 32 MHz
  that the controller's acknowledge needs. Adjacent tracks also coupled the rings by about 0.3 fF,
  enough for them to lock near equal frequency. Shielding cured the locking but not the speed. The
  next cut drew each ring back to back in one row (2.0 to 2.7 fF a node, 57.5 MHz at tt) and gave up
  the common centroid. The present one puts the halves in two rows facing a 15.6 um channel, so each
  ring crosses it once on short drops (about 5 to 7 fF on nand and OUT, 49.6 MHz at tt, 40.8 MHz at
  ss), with a grounded line between different rings' lines.

Neighbouring counted halves coupled
  Halves of different rings one slot apart coupled through their internal Metal2 straps, for example
  the reference ring's OUTB strap 2.9 um from the bleed ring's OUT strap (0.042 to 0.045 fF).
  Grounded Metal2 and Metal3 walls on the boundaries between counted halves removed it.

Divider ring slowed by its own wiring
  In the first common-centroid routing the divider ring's two drops ran 1.1 um apart for 14 um,
  which coupled its nand and OUT nodes by 1.77 fF against 1.29 fF in the bleed ring and made the
  divider ring 2.5 % slow at tt. Every ring's two drops now sit 4.265 um apart, as the inverter
  half's own pins do, and all three couple by 1.15 to 1.22 fF.

Metal notch errors at the crossing lines
  On the outer crossing lines the drop's Metal3-to-Metal2 via sat 0.5 um from the line's via stack
  and broke M2.b and M3.b. The change of layer now happens inside the rows, which also lowered the
  coupling to the outer lines.

Trip bench on the extracted core
  The bank pulled the bleed ring's supply through the bench's 10 ohm and 100 pF V_AES hold, a 70 ns
  settling time read the divider ring 1.6 % slow, and a three-step secant search gave one sample
  with no figure and one extrapolated to 952 mV. V_AES now carries 300 pF as in the macro, the
  settling time is 150 ns again, and the search is a four-run regula falsi inside 0.94 to 1.04 V.

Divider ratio after drawing
  Unit segments of 16 and 21 put the extracted trip at 998.5 mV, because the drawn rings load the
  divider more than the schematic's did. Three and ten units of 2 x 29.4 um bring it to 983 to
  988 mV; four and thirteen give 997 mV, no closer.

Runs stopped on the time step
  Settled edges runs at ss_cold with the drawn sensing core stopped with "timestep too small" at
  0.16 and 0.33 us, the knee run at ss_cold, sample 2, at 0.81 us, the wake-up into 0.95 V at
  1.37 us and the wake-up with the load held back until READY at 11.5 us, all at reltol 1e-3. At
  reltol 1e-4 one edges run went through at twice the CPU time and the two wake-up runs did not
  finish within an hour. Saving every node of the knee run showed the cause: the last steps before
  the stop were 1.2 to 2 ns long and each crossed a full edge of a level-shifted ring clock, because
  a logic node's charge is below chgtol and so never limits the step, and the step after such a jump
  failed to converge at every size. Capping the step at 0.5 ns let every one of these runs finish,
  and the sensing core's layout now goes into the whole-macro benches (doc/numerics.rst).

xtrtol check window too short for the drawn rings
  The xtrtol check timed 60 ring periods inside one window, which the drawn rings at 55 MHz do not
  fit, and its measures found nothing. It now times 40.

Mismatch hidden behind equal counts
  With the drawn sensing core, the five mismatch samples of the detector run at tt and 1.14 V gave
  the same three counts, so the run showed nothing of mismatch and signoff refused the row. The
  detector bench now also times each ring over 30 periods and prints the three frequencies.

Aborted runs read as alarms
  The knee and step decks stop where ALARM rises and took an early end of the run as the alarm. A
  run that ngspice abandons on the time step ends early too, and the knee deck printed a figure
  from the window before the stop. Both decks now read ALARM at the last point, and a run that ends
  with ALARM low gives no passing figure.

Attenuation check under the trapezoidal rule
  With the trapezoidal rule the xtrtol and numerics checks read 60.1 dB where the reference reads
  56.1 dB, against the 1 dB that the xtrtol check used to allow on the figure. The difference is a
  pin-current error 64.5 dB below the load's, which the rule's ringing leaves at 20 MHz and which
  matters only on figures far above the limit. Both checks now hold that error to 52 dB below the
  load, 1 dB at the 34 dB limit (doc/numerics.rst), and every attenuation that CI reports stays
  15 dB or more above the limit.

Latch clock gates borrowing time in the flow
  The first routed controller showed -0.39 ns of setup slack at the slow corner on the counters'
  latch clock gates. Their enable also sees rst_n, whose path into the latch the clock groups cut,
  and the timer then let the latch borrow its whole transparent phase. The gate latches now allow
  no time borrowing, so the enable must settle before the latch opens, and the real path has about
  4 ns to spare.

V_AES above its band over mismatch at a fixed code
  ``make vaes_mismatch_sweep`` held code 54 at ss_cold over ten mismatch samples, and two samples
  read 0.801 and 0.804 V. In both, the bleed ring counts 3.2 to 3.4 more than the reference at that
  code, so the loop would step down instead of resting there, and the samples inside the deadband
  stay at 0.784 V or below. The sweep holds one code for every sample, so it cannot say where each
  sample rests; that sweep is still open (signoff/pending).

A quarter-speed CLK raised no ALARM
  Around the model, CLK slowed to 4 MHz after READY gave windows of 4 us with about 190 bleed
  edges each, far below the counters' saturation and the watchdog's 2047 edges, so nothing raised
  ALARM and every check took four times as long. The reference ring runs at 35 to 62 MHz over the
  corners, so hs_ctrl now also raises ALARM when n_r passes a ceiling of 127 counts (63 in the search
  windows), which catches a CLK slowed about three and a half times or more at every corner. The
  Icarus case clk_quarter runs it with the reference ring at its slowest.

Wake-up at 1.32 V with typical devices ends below the band
  The controller bench around the model showed it first, and ``make wake_1v32`` confirms it on the
  extracted core (doc/records/wake_1v32_tt.txt): at tt and 1.32 V the search ends on code 14,
  READY rises at 7.11 us, and V_AES is 0.62 to 0.71 V in windows 6 and 7 while tracking climbs
  (code 16 by window 7; on the model the loop rests at 18 or 19). Each slice carries more current at 1.32 V, so the net
  current that pulls V_AES down from window 0's overshoot is small, and V_AES is still high while
  the 8-unit trial is counted, which drops that bit. The locked corners run 1.32 V only with fast
  devices, where the search ends correctly. A longer settle before the search windows' counts, or
  less overshoot in window 0, would cure it, and either moves the wake-up at every corner; it is
  open (signoff/pending, wake_1v32).

Model fitted at one V_AES only
  The first fit of the array's 20 MHz coupling used V_AES of 0.74 V alone and missed the extracted
  core by 11.6 dB at ff_hot, because the admittance rises from about 13 to 70 uS between 0.62 and
  0.82 V as V_AES nears the cascode's saturation limit above VBC. The coupling is now a logistic
  step in V_AES minus VBC, fitted around the operating point at the resting code.

Model reading low without the bleed ring's level shifter
  The bleed ring's level shifter draws from VDD a current that rises with V_AES and partly cancels
  the array's pin current at 20 MHz (about 11 against 23 uS). Without it the model read 1.9 to
  2.6 dB low. It is now a term of the model, a capacitance times VDD times the ring frequencies.

Solver noise and ring tones in the model bench's comparison
  At reltol 1e-3 the extracted core's 20 MHz pin current, 60 dB below its DC, moved by 4 to 6 dB
  between near-identical runs, and the divider ring less the bleed ring lands near 20 MHz and moved
  single runs by about 0.7 dB. The model bench runs both transients at reltol 1e-4 and takes the
  difference of two runs with the load half a period apart.

Cascode bias fault not seen by the model's attenuation row
  A cascode bias generator whose diode gate is tied to VDD puts VBC at 0.19 V, and the attenuation
  of both the model and the extracted core falls from 66 to 47 dB at tt, still above the 34 dB
  limit, because the 300 pF against the top devices alone holds about 47 dB. That planted fault
  stays listed as not caught (signoff/pending), and a fault in the V_AES capacitor is the one that
  the row catches.

Model bench without figures on a faulted netlist
  With the V_AES capacitor fault the model's attenuation was below 20 dB already at the top of the
  knee sweep, and the bench stopped there with an error, so the fault left no figure for its row to
  judge. The sweep now reports the knee at its top supply in that case and the bench prints every
  figure (15.7 dB for model_attenuation under that fault).

Controller's power-up case on gated clocks
  The RTL case powerup_reset put ones into hs_ctrl's flops after VDDA was up and counted on later
  clock edges under reset to clear them, since a simulator applies an asynchronous reset only on
  its edge. With the window registers behind the clock gate and the watchdog on the counters' top
  bits, no edge reaches those flops in reset, so the ones stayed after the release and the case
  failed, although a held reset clears them in silicon. The testbench now gives the controller an
  unknown reset while VDDA is down, so that the reset falls as VDDA comes up, and the case puts its
  ones in before that. The alarm path with flops started towards an alarm is shown on transistors
  by the powerup bench.

Ring parts in the macro's deck stopped on the time step
  The overhead bench first ran the controller's three ring parts inside the settled macro deck, on
  the clock buffers of the level shifters. ngspice stopped on the time step 7 to 60 ns after the
  start with the trapezoidal rule and with Gear, and a charge tolerance of 0.1 fC did not help;
  steps of at most 0.1 ns ran, at about 200 s per 0.1 us. The ring parts now run in a deck of
  their own, on clocks of the periods that the macro's run measures, through the same kit buffer.

Ring deck cleared the active counter
  The first ring deck turned the select and then cleared counter 1, which the select had just made
  active, and the run stopped on the time step at the clear's release. The deck now clears
  counter 0 after it has gone idle, as hs_ctrl does.

Controller charges that followed the time step
  The CLK part's ordinary cycle read 0.27 pC at steps of 1 ns and 0.9 pC at 10 ns under the
  trapezoidal rule, because kit cell nodes hold less charge than chgtol and a timepoint inside a
  transition charges its short-circuit current over the whole step. Gear at 1 ns steps agrees with
  the trapezoidal rule under a 0.1 fC charge tolerance, at 0.52 pC, and both controller decks run
  it (doc/numerics.rst).

Overhead bench on the schematic sensing core
  The overhead bench listed only the slice array as its cell, so its deck simulated the schematic
  sensing core while the README called the figure extracted. It lists both drawn blocks now, and
  the macro's part fell from 64.4 to 62.5 uA.

CLK part stopped on the time step at the read edge
  With CLK edges of 0.2 ns into the clock buffer, the CLK part's deck stopped on the time step at
  the read edge when its supply came from the macro's run (1.199248 V), though it ran at 1.199 V.
  The buffer's input edges now take 0.5 ns, and the charges are unchanged (doc/numerics.rst).

Wake-up search on a falling rail
  The first search kept a unit while the bleed count of the window's second half was at most the
  reference count. After window 0, which runs every slice, V_AES falls with a tau of 0.4 to 1 us,
  so the search saw a rail that was still high and dropped units. At tt and 1.32 V it ended on
  code 14 where 17 is needed (doc/records/wake_1v32_tt.txt). The search now decides on the
  predicted resting count from both half-window counts (doc/loop.rst).

Search from the middle that took the rail below the level shifter's range
  The first reworked search moved the code up or down from 28 by 14, 8, 4, 2 and 1 half slices on a
  prediction gain of a half. On the loop model it met every rated-load wake-up, but on transistors
  the step down to code 14 took V_AES to 0.55 V at tt, where the bleed ring's level shifter stops,
  and at ss_cold the rail sat at 0.61 to 0.69 V through the search with the counts read short. The
  wake-up search is a successive approximation from 16 units again, with the prediction, and the
  half slice rounds its result. It still takes V_AES to 0.53 V at ff_hot in window 4, where the
  bleed count reads zero and asks for more current, which is the right answer there.

Counter left uncleared after a missing acknowledge
  The idle counter of a ring was cleared only when the ring had acknowledged the select. With the
  bleed ring's level shifter stopped, the counter kept its count, and when the shifter came back
  the next interval read 33 counts at 0.55 to 0.68 V, against a reference of 24, so the search
  stepped down on a rail far below the target. The idle counters are now cleared whether or not
  their ring acknowledged; a ring that has not taken the select six cycles after it turned has
  stopped and has no edges to lose.

Prediction gain of a half at ff_hot
  With a gain of a half the search at ff_hot and 1.32 V ended half a slice high and V_AES reached
  0.81 V in window 6, because near VDD the slices leave saturation and the rail moves faster than
  the fitted tau of 0.39 us. The gain is now a quarter, below its value at the fastest rail.

Whole-slice limit cycle with the bleed alone at 1.32 V
  At 1.32 V with no load a half slice moves V_AES by about 6 counts, and tracking swung between
  codes 3 and 5 by whole slices, never trying 4, with V_AES from 0.68 to 0.84 V. A whole-slice
  step is now never taken against the direction of the last step, and a whole-slice step clears
  READY.

Model runs that stopped advancing
  Wake-ups with the bleed alone on the loop model stopped advancing at 18.0 us: ngspice kept
  accepting time points about 1e-20 s apart, with no error, and would have run for ever. The load's
  shape source had a flat top of 1 ps, and in a run where nothing else moved, the two breakpoints
  1 ps apart held the step there. A top of 0.1 ns, with the peak scaled to keep 12.5 pC a cycle, runs
  through. Every model run of the controller bench and the loop grid also stops after 10,000 time
  points per simulated microsecond, about four times what a run needs, and is then run once more at
  a 0.4 ns maximum step, so that a run which stops advancing fails rather than hangs.

Bias diode's metal1 links left a step at the gate strip
  A metal1 link from each even drain column of hs_bias_top's MP1 started inside the top edge of the
  gate strip and left a 30 nm step at its end, which KLayout reported as M1.a. Each link now covers
  the strip's full height.

cap_cmim arrays placed off their box
  ``magic::gencell`` centres a cap_cmim array on the box rather than putting its lower left corner
  there as the MOS generators do, and the decoupling arrays of both bias generators landed across
  their transistors. The scripts now place each array with ``select cell`` and ``move to``. The
  generator also joins plates only within a column, so the columns are strapped on Metal5 and
  TopMetal1.

One-row capacitor array left open
  The cap_cmim generator draws its column tabs only where a column holds more than one unit, so the
  V_AES capacitor's straps, which met only the tabs, left a one-unit array unconnected. The script
  draws its own tabs into the end plates. The generator also stops at 30 um a side unless it is
  given ``lmax 75 wmax 75``.

Capacitor-only netlist refused by the finger merge
  scripts/merge_fingers.tcl stopped with "no MOS device" on the V_AES capacitor's extraction, so its
  netlist could not be built by the common rule. A netlist with devices but no MOS now passes
  through unchanged, and one with no device at all still fails.

Level shifter contact columns
  The FET generator puts a gate contact's metal1 over the source and drain columns (5 nm overlap on
  the 0.13 um NMOS), so the columns cannot be extended towards it: the drains leave on Metal2
  through a via on the column. The 0.3 um PMOS has a metal1 column only 0.16 um tall, where a
  centred via pad broke M1.b and a short one M1.d, so the via sits above the contact with its metal1
  extended. Square-ended extensions reached 0.13 um past a contact (M1.b) and now start at the
  contact's centre.

V_AES capacitor over the recommended MIM area per chip
  The kit's deck applies MIM.gR, a recommended limit of 174,800 um2 of MIM per chip. The 300 pF on
  V_AES is 80 units of 50 x 50 um, 200,000 um2, and any cap_cmim of that value needs about as much,
  so the drawn capacitor fails that rule alone, with the bias generators' 13,448 um2 and the sensing
  core's decoupling on top. Every other rule passes. The capacitance could only come within the rule
  with part of it from another device, such as MOS capacitance under the MIM, which the
  specification does not provide for, so the rule stands open in signoff/pending.

Power-down bench cost with the controller on transistors
  The powerdown bench ran hs_ctrl's 11,040 kit-cell transistors behind the open header for about
  10 CPU-minutes, and the drawn header's configuration needs the same row. Every current of the VDDA
  domain flows through the header, so the bench now holds VDDA at 0 V, where the header leaks the
  most, and reads an upper bound: 1.040 uA at ff_hot against 1.033 uA with the controller on
  transistors (make powerdown_controller), in 0.3 CPU-minutes.

Correlation run that hung with the trapezoidal rule
  With the model fitted from the drawn leaves, the correlation bench's 502 us run of the model
  stopped advancing at 0.22 ns and the bench ran out of its 15 minutes, so the stretch row was not
  measured. Changing any fitted parameter in its fourth digit let the same run through in 0.2 s for
  2 us, so the fit was sound and the trapezoidal rule's step control was at fault. The time-point
  limit that guards the controller bench's model runs cannot see this, because the deck keeps only
  interpolated samples, which stop growing when the time does. The correlation run now integrates
  with Gear: on the former fit it gives a peak correlation of 0.09372 against 0.09377 with the
  trapezoidal rule.

Tracking stepped a whole slice too far at ff_hot after READY
  The regulate bench ended 1.2 us after READY's first chance and read V_AES over windows 6 and 7
  only, so it passed at ff_hot. Run to 12.5 us, the same stimulus showed READY rising at 7.11 us on
  code 15, a whole slice down to code 13 one window later, V_AES down to 0.677 V with READY high,
  one READY fall, and V_AES in band for good only 10.12 us after PD. Tracking added half the bleed
  count's change from the last window to its error, and a window after a code step still holds part
  of that step, so the change it read was mostly the step settling (error +3, change +4, a whole
  slice at 10 against a bound of 8). READY's band of 4 counts, 41 mV at ff_hot, was also too wide
  for the 57 mV below the target less half the 45 mV load ripple, and READY rose in the first
  tracking window without any check that the rail had stopped moving after the search. Tracking now
  adds a quarter of the change, READY's band is 3 counts in and 4 out (4 and 5 where the reference
  count is below 44, as at ss_cold, after the band of 3 there delayed the wake-up with 1.32 V to
  9.11 us), and the first tracking
  window counts in halves, so that READY there also needs the level that the halves point to at
  the window's end in band. With that band alone, the loop grid on the model ended the rated-load
  wake-up at ff_hot with 1.14 and 1.32 V a half slice outside it, so READY came late, and the
  search's last decision, which always added the half slice, could land 3 counts off at ff_hot. The
  search's gain went from a quarter to three eighths, just below its value at the fastest rail, and
  its last decision now rounds to the nearest half slice. The regulate bench is now the row that
  shows this: it runs five windows past READY's first chance, judges V_AES from READY's first rise
  to the end, takes the
  wake-up as the time from which READY and V_AES in band last, and counts READY's falls
  (``ready_falls``). The arithmetic that this added to the controller (the sums of the halves,
  READY's wider band at ss_cold and the search's rounding) took hs_ctrl from 11,210 to 14,028
  transistors and its CLK part from 17.0 to 26.1 uA, because it works on the counts as they are
  selected and cleared; the controller's 49.6 uA against 40 uA stands in signoff/pending.

Loop grid runs that stalled on the model
  With both CLK phases in the loop grid, three wake-ups with the bleed alone, run to 19.2 and
  20.7 us, stopped advancing between 14.3 and 20.3 us: ngspice reported a time step too small on
  the model's implicit equations, or took steps that no longer moved the time until the bench's
  time-point limit, with the trapezoidal rule and with Gear, at maximum steps of 0.5, 0.4, 0.3 and
  0.25 ns. The former grid, at one phase with the former controller, ran 19.2 us through. The
  bleed-only wake-up now runs to 15.2 us, which still gives a late READY its figure, and every case
  of the grid runs through at the bench's own steps.

Wake-up at tt late with CLK's first edge 47 ns later
  ``make clk_late`` (extracted) ran the rated-load wake-up with CLK's first edge 47 ns later than
  the regulate bench, about three quarters of a cycle. At tt with 1.32 V the search read a
  predicted error of +1.25 counts at the end of window 2, on a rail still falling from window 0's
  overshoot, and dropped its second (8-unit) bit, where with CLK 31.25 ns later it read -1.5 counts
  and kept it; V_AES sank to 0.52 V and READY rose at 10.10 us. At tt with 1.20 V the search ended
  a half slice high, the first tracking window read 4 counts above the reference, beyond READY's
  band, and READY rose a window late at 8.10 us. The loop grid on the model ran two CLK phases (0
  and 31.25 ns) and did not show it, and at ff_hot another ordinary stimulus took the same late
  path (8.08 us). READY's first chance was the end of window 6, 7.1 us after PD, and its next, 8.1
  us, was too late, so the row held only where the search's last decision landed inside READY's
  band.

  Window 0, which runs every unit, now lasts half a window, so that READY's first two chances, the
  ends of windows 6 and 7, fall 6.6 and 7.6 us after PD, and window 0 lifts V_AES less. That
  alone, on transistors, woke every corner on time with CLK 15.6 and 47 ns later, but at tt with
  1.32 V at the bench's phase and 15.6 ns later the search ended a half slice low (code 16 where
  17 is needed), READY rose at window 6 on a count still settling from the last step, and one
  window later a whole-slice step took it down again (9.61 us, one READY fall); ss_cold with 1.32 V
  took a whole slice too far in window 6 and woke at 9.61 us. The move of the windows also put the
  controller bench's load stop on the model into the half of the CLK phases where the
  re-acquisition stepped on down to code 0 on a slowly falling rail, and READY came back 17.6 us
  after the stop. Three changes followed, each run on the model grid with four CLK phases and on
  transistors at the failing cases:

  - A re-acquisition that jumps down, after a load that stopped, decides on the whole change from
    the first half to the second, because with a light load the rail's tau is 0.7 to 1 us. The
    controller bench passed again.
  - The tracking windows after the search count in halves for as long as they step, judge the
    projected level (the whole-window error plus 1.75 times the change of the halves), and the
    window after them has no trend. tt with 1.32 V at the bench's phase then stepped to code 17 in
    window 6 and ss_cold with 1.32 V woke at 7.61 us, but 15.6 ns later the first tracking window
    read 0 counts where the rail rested at -5 and the next took a whole slice.
  - Those windows take half a slice at most, and READY's band is a count wider below 50 reference
    counts, as at tt, where a count is 7.7 mV (4 in, 5 out, about 30 and 38 mV, as at ss_cold and
    ff_hot). Every rated-load wake-up run on transistors then raised READY at its first or second
    chance with no fall.

  On transistors the rated-load wake-up then raised READY at 6.57 to 6.61 us at each corner and at
  tt with 1.32 V with CLK 0, 15.6, 31.25 and 47 ns after the bench's phase, and at the other supply
  ends at 6.60 to 6.61 us, or 7.61 us at ss_cold with 1.32 V, with no READY fall (make clk_quarter,
  clk_phase, clk_late, supply_ends). The loop grid on the model, now over four phases, passes 152
  of its 180 cases, and every rated-load wake-up in it. One record came out worse: in ``make
  load_stop`` (ss_cold, six windows stopped) the search after the restart read the bleed ring's
  level shifter coming back on as a rising rail (half counts 5 and 16) and stepped down once, so
  V_AES was still at 0.64 to 0.71 V when the run ended, where the former controller was back in
  band three windows after the restart. It is open (doc/datasheet.rst, Load contract).

CLK part stopped on the time step on another synthesis
  A clean-clone CI run of the half-window controller failed the overhead row: the CLK part's run
  stopped on the time step at window 0's read edge (563.8 ns), where the same RTL built here ran
  through. Yosys had given a different netlist of the part (1,490 cells against 1,495). The deck
  now sets rshunt 1e12, which ran that netlist through (doc/numerics.rst).

