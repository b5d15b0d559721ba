XSPICE time-step tolerance
==========================

Every whole-macro deck holds XSPICE instances (the controller's d_cosim and its bridges). With any
such instance in a deck, ngspice 45 lowers the truncation-error tolerance trtol to 1 for the whole
circuit unless the front-end variable xtrtol is set, and `.options trtol=` is overridden. The MOS
devices then take about three times the timepoints that they need. Each deck with d_cosim sets
``set xtrtol=7`` in its control block, which is ngspice's own trtol when no XSPICE instance is
present.

The check
---------

bench/xtrtol_check.sp starts the macro settled at tt (code 26, V_AES, biases and divider tap from
.ic), runs 2.15 us and measures window 1 (1.15 to 2.10 us): the three ring frequencies from 40
periods each, V_AES and the 20 MHz attenuation. ``make xtrtol_check`` runs it as it stands and with
the xtrtol line removed, through ``signoff sim sweeps/sweeps.toml``, and keeps both outputs in
doc/records/xtrtol_on_tt.txt and doc/records/xtrtol_off_tt.txt.

We accept xtrtol=7 where it moves the bleed and divider count differences against the reference
by less than 0.25 counts per window (an eighth of the tracking deadband) and V_AES by less than
0.5 mV, and where the error of the pin's 20 MHz component stays 52 dB or more below the load's,
which moves an attenuation at the 34 dB limit by at most 1 dB (doc/numerics.rst explains why the
attenuation is not held to 1 dB on a figure near 60 dB).

Result
------

The record of ``make xtrtol_check`` (extracted slice array and sensing core, tt, trapezoidal rule
with the 0.5 ns step cap) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - xtrtol unset
     - xtrtol=7
     - Difference
     - Tolerance
   * - bleed less reference, counts per window
     - 1.563
     - 1.564
     - 0.002
     - 0.25
   * - divider less reference, counts per window
     - 19.65
     - 19.56
     - 0.09
     - 0.25
   * - V_AES average
     - 750.36 mV
     - 750.36 mV
     - 0.00 mV
     - 0.5 mV
   * - attenuation at 20 MHz
     - 56.14 dB
     - 60.06 dB
     - pin error 64.5 dB below the load
     - 52 dB below the load
   * - Newton iterations
     - 107,996
     - 30,520
     -
     -

Every figure stays within its tolerance, and the run takes 3.5 times fewer iterations. The
analysis times (331 s and 93 s) were taken with other runs sharing the machine.
