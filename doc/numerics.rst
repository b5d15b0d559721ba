Integration settings
====================

Every deck of the macro runs ngspice's trapezoidal rule at reltol 1e-3 (the ``[spice]`` options of
each configuration in signoff/), with ``set xtrtol=7`` where the deck holds XSPICE instances
(doc/xtrtol.rst), and every transient deck of the whole macro or the sensing core caps its time
step at 0.5 ns (``tran 2n T 0 0.5n``). The one exception is the correlation bench's long run of the
model, which integrates with Gear because the trapezoidal rule hung on one fit (doc/failures.rst).

Step cap
--------

The MOS devices are PSP through OSDI, and their truncation error is judged on the charge at each
node against reltol times the charge plus chgtol, 1e-14 C by default. A logic node of the kit's
cells or of the ring buffers holds a few femtocoulombs, well under chgtol, so nothing in the
truncation test keeps a step short while such a node switches. With the default cap of 2 ns we saw
steps of 1.2 to 2 ns accepted right across the edge of a level-shifted ring clock. In some runs the
next step then failed to converge at every size down to 2.5e-21 s, and ngspice stopped with
"timestep too small" and no node named as the cause. It happened only at ss_cold, where the rings
are slowest: the knee run of mismatch sample 2 (at 0.81 us under Gear, at 1.93 us under the
trapezoidal rule) and the settled edges run at the lowest code with the drawn sensing core (at 0.16,
0.33 and 1.05 us with different settings). Other small changes (itl4 of 40, gmin, rshunt, a damped
trapezoidal rule) moved the failure but did not remove it. With the step capped at 0.5 ns both runs
went through to their end, at both integration rules. The cap cost about 14 % more Newton
iterations than the 2 ns cap in a hand run of the settled macro at tt.

Trapezoidal rule
----------------

Gear's second order carries about 2.7 times the truncation error constant of the trapezoidal rule,
so at the same tolerance it takes shorter steps. On the settled macro at tt the trapezoidal rule
with the 0.5 ns cap needs 31 % fewer Newton iterations than Gear with the former 2 ns cap, and a
fifth of those of the reference, for the same counts and V_AES (table below). This is most of what
brought the CI run within its simulation budget, together with the drawn sensing core, whose rings
run slower than the schematic's.

The trapezoidal rule can ring on stiff nodes, and here that shows in the pin current at 20 MHz. Its
error against the reference is 64.5 dB below the load's 20 MHz current. On an attenuation near
60 dB that is several dB (the check below reads 60.1 dB where the reference reads 56.1 dB), but at
the 34 dB limit it moves the figure by at most 0.25 dB, and on the lowest figure that CI reports
(about 50 dB) by at most 1.4 dB. We therefore hold attenuation to the error of the pin component
against the load's, below 52 dB, which is 1 dB at the limit, and not to 1 dB on a figure that sits
20 dB or more above it.

The check
---------

``make numerics_check`` runs bench/xtrtol_check.sp (the macro settled at tt, window 1 measured)
three times through ``signoff sim sweeps/sweeps.toml`` and keeps each output, with its Newton
iterations and analysis time, in doc/records/: numerics_now_tt.txt as the project runs
(trapezoidal, reltol 1e-3, 0.5 ns cap), numerics_ref_tt.txt as the reference (Gear, reltol 1e-4,
0.5 ns cap) and numerics_former_tt.txt with the former settings (Gear, reltol 1e-3, 2 ns cap). The
tolerances are those of the xtrtol check: 0.25 counts per window on the bleed and divider count
differences, 0.5 mV on V_AES, and for the attenuation 52 dB between the pin component's error and
the load component.

The records (extracted slice array and sensing core, tt) give:

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - In use
     - Former
   * - bleed less reference, counts per window
     - 1.561
     - 1.564 (+0.003)
     - 1.568 (+0.007)
   * - divider less reference, counts per window
     - 19.63
     - 19.56 (-0.07)
     - 19.36 (-0.27)
   * - V_AES average
     - 750.34 mV
     - 750.36 mV (+0.02)
     - 750.24 mV (-0.10)
   * - attenuation at 20 MHz
     - 56.09 dB
     - 60.06 dB
     - 56.38 dB
   * - pin component's error, below the load component
     -
     - 64.5 dB
     - 72.1 dB
   * - Newton iterations
     - 140,519
     - 30,520
     - 44,099
   * - analysis time
     - 419 s
     - 91 s
     - 172 s

The settings in use meet every tolerance and sit closer to the reference on the counts than the
former ones, whose divider count difference just missed its 0.25 counts. The three runs shared the
machine with other record runs, so their times compare only roughly.

Controller decks
----------------

The overhead bench runs the controller's synthesized netlist on transistors in two decks of kit
cells alone, one with the three ring parts and one with the CLK part (bench/overhead.tcl). Their
figures are charges, and the trapezoidal rule at the macro's settings gets them wrong. Kit cell
nodes hold less than chgtol's 10 fC, so the truncation test does not shorten a step across a
switching gate, and a timepoint that falls within a transition charges its short-circuit current
over the whole step. The CLK part's charges over window 0 after reset at tt, by integration
settings (runs by hand on the decks of the bench, 1.199 V):

.. list-table::
   :header-rows: 1

   * - Settings
     - ordinary cycle
     - read cycle
     - 20 MHz line of the window
     - CPU
   * - trapezoidal, steps up to 10 ns
     - 0.9 pC
     - 7.79 pC
     - (not measured)
     - 387 s
   * - trapezoidal, steps up to 1 ns
     - 0.27 pC
     - 3.68 pC
     - (not measured)
     - 593 s
   * - trapezoidal, chgtol 1e-16, steps up to 10 ns
     - 0.48 pC
     - 3.84 pC
     - 2.40 uA
     - 903 s
   * - trapezoidal, chgtol 1e-16, steps up to 1 ns
     - 0.52 pC
     - 3.95 pC
     - 3.51 uA
     - 1,024 s
   * - Gear, steps up to 1 ns
     - 0.52 pC
     - 3.99 pC
     - 3.46 uA
     - 605 s
   * - Gear, steps up to 2 ns
     - 0.52 pC
     - 3.99 pC
     - 3.46 uA
     - 499 s

The ordinary cycle is the median of the fifteen cycles that do not read, and CPU is ngspice's
analysis time on a machine shared with the other runs. A trapezoidal run with
steps up to 0.5 ns stopped on the time step at 376 ns. Gear at 1 ns steps agrees with the
trapezoidal rule under a charge tolerance of 0.1 fC within 4 % on every cycle, and the kit's Liberty
gives about 30 fC a cycle for each of the 17 flops that see every CLK edge, 0.5 pC in all. The
CLK part runs Gear at steps of at most 2 ns, which gave the same charges as 1 ns to three digits.
The ring deck runs Gear at steps of at most 1 ns. Its charge per ring cycle moved by 2 % between
that and the trapezoidal rule at 0.2 ns steps (0.142 against 0.145 pC for the bleed ring's part),
and by under 0.2 % at 2 ns steps, which took longer.

With CLK edges of 0.2 ns the CLK part's run stopped on the time step at the read edge, in the clock
buffer, once the supply was 1.199248 V from the macro's run instead of the 1.199 V of the runs
above, with Gear at 1 and 2 ns steps alike. With 0.5 ns edges it ran (read cycle 4.00 pC, line
3.41 uA), and so did 0.2 ns edges with rshunt 1e12 (3.99 pC, 3.46 uA). The bench uses 0.5 ns edges.

Yosys does not give the same netlist of the CLK part on every build: two builds of the same RTL
gave 1,495 and 1,490 cells. With one of them the CLK part's run stopped on the time
step at window 0's read edge (563.8 ns, node n2 of the part), with 1 ns clock edges it stopped
earlier (375 ns, in the clock buffer), and a looser abstol did not help. With rshunt 1e12 it ran
through (read cycle 4.92 pC, 25.2 uA, 1,163 s), and the bench now sets it: 1e12 ohm from each of
the part's nodes draws about 1 pA, under a ten-thousandth of its current.
