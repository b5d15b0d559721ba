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
by less than 0.25 counts per window (an eighth of the tracking deadband), V_AES by less than
0.5 mV, and the attenuation by less than 1 dB.

Result
------

The record of ``make xtrtol_check`` (extracted slice array, schematic sensing core, tt) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - xtrtol unset
     - xtrtol=7
     - Difference
     - Tolerance
   * - bleed less reference, counts per window
     - 2.184
     - 2.106
     - 0.08
     - 0.25
   * - divider less reference, counts per window
     - 23.93
     - 23.73
     - 0.21
     - 0.25
   * - V_AES average
     - 753.43 mV
     - 753.22 mV
     - 0.21 mV
     - 0.5 mV
   * - attenuation at 20 MHz
     - 60.90 dB
     - 61.03 dB
     - 0.13 dB
     - 1 dB
   * - Newton iterations
     - 148,748
     - 60,743
     -
     -

Every figure stays within its tolerance, and the run takes 2.4 times fewer iterations. The
divider count difference comes closest to its tolerance, and it only sets how far the detector
sits from its trip. The analysis times (1,441 s and 506 s) were taken with other runs sharing the
machine.
