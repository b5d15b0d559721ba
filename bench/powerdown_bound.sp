Haulshield powerdown, header bound: VDD current in power-down with the VDDA domain held at 0 V
* VDDA is held at 0 V in place of the controller, so the header leaks at its full drain voltage and
* every current of the VDDA domain (controller, level shifters, rings) is bounded by what it passes.

.param vdd=1.2 vref=0.74
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include powerdown_stimulus.spice

* macro, the controller's outputs at 0 V as an unpowered domain leaves them
Xcore vdd vdd 0 vaes vref pd vdda pdb sleep ck_bleed ck_ref ck_div
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hs_core
Vdda_hold vdda 0 0
Valarm_set alarm_set 0 0

.control
set num_threads=1
save i(Vsup) i(Vdda_hold) v(vaes)
* The supply current is leakage plus what CLK and the load's clock cost at the always-on inputs,
* so two CLK cycles after the start do. steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 0.4u 0 0.5n
meas tran isup avg i(Vsup) from=0.275u to=0.4u
let ipd_ua = -isup*1e6
meas tran ivdda avg i(Vdda_hold) from=0.275u to=0.4u
let iheader_ua = ivdda*1e6
meas tran vaes_pd avg v(vaes) from=0.275u to=0.4u
print ipd_ua iheader_ua vaes_pd
rusage totiter
rusage time
.endc
.end
