Haulshield step: whole macro settled at 1.20 V, VDD stepped to 0.85 V in 100 ns
* The controller starts settled: its cosim wrapper deposits the tracking phase and the code below
* after reset, and V_AES, the biases and the divider tap start from .ic. Windows end at
* 0.125 us + k us, and the step falls 0.375 us into window 1.

.param vdd=1.2 vref=0.74
.param vsup_start=1.2 vsup_end=0.85 t_ramp=0.5u t_ramp_end=0.6u
.param t_pd=1n settle=1
* settled code at 1.20 V for each process corner, told apart by the corner's own supply
.param settle_code={vdd < 1.17 ? 48 : (vdd > 1.26 ? 18 : 25)}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.include settled.spice

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(vdd) v(ncode) v(nalarm)
stop when v(nalarm) > 0.5
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 6.5u 0 0.5n
let t_end = time[length(time)-1]
let alarm_end = v(nalarm)[length(time)-1]

* no alarm before the step
meas tran alarm_pre max v(nalarm) from=60n to=0.5u

* alarm delay as the alarm's low time after the step; an alarm before the step, or a run that
* ends with ALARM low, adds 100 us
let alarm_low_v = 1-v(nalarm)
meas tran alarm_low integ alarm_low_v from=0.5u to=$&t_end
let alarm_delay_us = alarm_low*1e6 + 100*(alarm_pre gt 0.5) + 100*(alarm_end lt 0.5)
meas tran vaes_pre avg v(vaes) from=0.2u to=0.5u
meas tran code_pre avg v(ncode) from=0.2u to=0.5u
print alarm_delay_us alarm_pre vaes_pre code_pre
rusage totiter
rusage time
.endc
.end
