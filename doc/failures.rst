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

Multiplied subcircuit with kit capacitors
  The bleed bank was first one instance of hs_ring with m=40. ngspice passes m into every device
  of the subcircuit, and the kit's cparasitic and cap_cmim subcircuits take no such parameter, so
  the deck stopped with "0 formal but 1 actual params".

Load word times rounded to four digits
  The load's drive waveforms were first written with four significant digits. Past 10 us a 1 ns
  edge disappeared in the rounding and ngspice reported non-increasing PWL points. The generator
  now writes times in nanoseconds with one decimal.

Measure arithmetic reported as failed
  ngspice printed its .meas results twice, and in the second pass every `.meas ... param=` line
  read "failed" even where the first pass had a value. The benches now do their arithmetic with
  `let` in the control block, on measures taken there.
