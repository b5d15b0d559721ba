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
