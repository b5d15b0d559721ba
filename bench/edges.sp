Haulshield deadband edges: V_AES and attenuation with the loop resting at either edge
* The controller starts settled at the lowest (side 0) or highest (side 1) code at which the loop
* rests at the corner's supply, with V_AES from .ic near where that code rests. The count
* difference stays inside the deadband there, so the code holds through window 0 (0.125 to
* 1.125 us), whose second half is measured.

.param vdd=1.2 vref=0.74 side=0
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=1n settle=1
* Lowest and highest resting codes at each corner's supply, told apart by that supply, with the
* V_AES where each rests: the lowest and highest codes whose bleed less reference count stayed
* within the two-count deadband in runs of this bench at neighbouring codes (doc/datasheet.rst).
.param code_below={vdd < 1.17 ? 51 : (vdd > 1.26 ? 14 : 25)}
.param code_above={vdd < 1.17 ? 54 : (vdd > 1.26 ? 15 : 26)}
.param vaes_below=0.72 vaes_above=0.75
.param settle_code={side > 0.5 ? code_above : code_below}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.include settled.spice
.param vaes_ic={side > 0.5 ? vaes_above : vaes_below}

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(ncode) v(nalarm) v(nlc) v(nls) v(npc) v(nps) v(xcore.out_bleed) v(xcore.out_ref)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 1.1u 0 0.5n

* ten load periods in the second half of window 0
meas tran vaes_min min v(vaes) from=0.575u to=1.075u
meas tran vaes_max max v(vaes) from=0.575u to=1.075u
meas tran load_c integ v(nlc) from=0.575u to=1.075u
meas tran load_s integ v(nls) from=0.575u to=1.075u
meas tran pin_c integ v(npc) from=0.575u to=1.075u
meas tran pin_s integ v(nps) from=0.575u to=1.075u
let atten_db = 20*log10(sqrt(load_c^2+load_s^2)/sqrt(pin_c^2+pin_s^2))

* bleed less reference count over a 1 us window, from 15 periods of each ring
meas tran tb0 when v(xcore.out_bleed)=0.37 rise=1 from=0.575u
meas tran tb1 when v(xcore.out_bleed)=0.37 rise=16 from=0.575u
meas tran tr0 when v(xcore.out_ref)=0.37 rise=1 from=0.575u
meas tran tr1 when v(xcore.out_ref)=0.37 rise=16 from=0.575u
let count_error = (15/(tb1-tb0) - 15/(tr1-tr0))*1e-6

meas tran code_held min v(ncode) from=0.2u to=1.1u
meas tran alarm_max max v(nalarm) from=60n to=1.1u
let alarms = alarm_max gt 0.5
print vaes_min vaes_max atten_db count_error code_held alarms
rusage totiter
rusage time
.endc
.end
