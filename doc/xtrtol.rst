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

