Haulshield regulate: whole macro from PD falling to steady state at rated load
* The controller runs in Icarus through d_cosim; everything else is on transistors.

.param vdd=1.2 vref=0.74
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=200n settle=0 settle_code=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(nlc) v(nls) v(npc) v(nps) v(ncode) v(nalarm) v(nready) i(Vmload) i(Vsup) i(Vmslices)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 8.35u 0 0.5n

* PD falls at 0.2 us and the reset synchronizer takes two CLK cycles, so window k
* ends at 1.3125 us + k us. Attenuation is taken over 19 whole load periods inside
* window 7, where the code holds.
meas tran load_c integ v(nlc) from=7.3375u to=8.2875u
meas tran load_s integ v(nls) from=7.3375u to=8.2875u
meas tran pin_c integ v(npc) from=7.3375u to=8.2875u
meas tran pin_s integ v(nps) from=7.3375u to=8.2875u
let atten_db = 20*log10(sqrt(load_c^2+load_s^2)/sqrt(pin_c^2+pin_s^2))
meas tran iload avg i(Vmload) from=7.3375u to=8.2875u
meas tran ipin avg i(Vsup) from=7.3375u to=8.2875u
meas tran islices avg i(Vmslices) from=7.3375u to=8.2875u
let iload_ua = iload*1e6
let ipin_ua = -ipin*1e6
let iovh_macro_ua = (-ipin-islices)*1e6
meas tran code_held_min min v(ncode) from=7.3375u to=8.2875u
meas tran code_held_max max v(ncode) from=7.3375u to=8.2875u
let atten_code_steps = code_held_max-code_held_min

* steady state: windows 6 and 7, the first two of tracking
meas tran vaes_min min v(vaes) from=6.3125u to=8.3125u
meas tran vaes_max max v(vaes) from=6.3125u to=8.3125u
meas tran code_min min v(ncode) from=6.3125u to=8.3125u
meas tran code_max max v(ncode) from=6.3125u to=8.3125u
let code_pp = (code_max-code_min)/2
let code_end = code_max

* wake-up: READY's low time after PD falls, so that a READY that never rises reads as the whole run.
* hs_ctrl raises READY only once every alarm check has been decided, so READY is the wake-up.
let ready_low_v = 1-v(nready)
meas tran ready_low integ ready_low_v from=200n to=8.3125u
let wake_us = ready_low*1e6
meas tran alarm_max max v(nalarm) from=60n to=8.3125u
let alarms = alarm_max gt 0.5

print atten_db iload_ua ipin_ua iovh_macro_ua atten_code_steps vaes_min vaes_max code_pp code_end wake_us alarms
rusage totiter
rusage time
.endc
.end
