Haulshield knee: whole macro settled at 0.99 V, VDD falling 20 mV per window until ALARM
* The controller starts settled (cosim wrapper deposit; V_AES, biases and divider tap from .ic).
* Windows end at 0.125 us + k us. Earlier runs from 1.05 V raised ALARM at 0.93 to 0.96 V, so the
* ramp starts a little above that and the alarm comes in the second to fourth window.

.param vdd=1.2 vref=0.74
.param vsup_start=0.99 vsup_end=0.85 t_ramp=0.125u t_ramp_end=7.125u
.param t_pd=1n settle=1
* settled code at 0.99 V for each process corner, told apart by the corner's own supply
.param settle_code={vdd < 1.17 ? 58 : (vdd > 1.26 ? 32 : 32)}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.include settled.spice

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(vdd) v(ncode) v(nalarm) v(nlc) v(nls) v(npc) v(nps)
stop when v(nalarm) > 0.5
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 7u 0 0.5n
let t_end = time[length(time)-1]
* the run stops where ALARM rises; a run cut short by the simulator ends with ALARM low
let alarm_end = v(nalarm)[length(time)-1]
let alarmed = alarm_end gt 0.5

* the last whole window before the alarm, less a load period at each end
let t_edge = 0.125e-6 + floor((t_end-0.125e-6)/1e-6)*1e-6
let t_from = t_edge - 1e-6 + 25e-9
let t_to = t_edge - 25e-9
meas tran load_c integ v(nlc) from=$&t_from to=$&t_to
meas tran load_s integ v(nls) from=$&t_from to=$&t_to
meas tran pin_c integ v(npc) from=$&t_from to=$&t_to
meas tran pin_s integ v(nps) from=$&t_from to=$&t_to
let atten_window_db = 20*log10(sqrt(load_c^2+load_s^2)/sqrt(pin_c^2+pin_s^2))

* no alarm, no figure: -99 dB stands for it
let atten_at_alarm_db = alarmed*atten_window_db - 99*(1-alarmed)
let t_last = t_end - 1e-9
meas tran alarm_vdd find v(vdd) at=$&t_last
print atten_at_alarm_db alarm_vdd alarmed
rusage totiter
rusage time
.endc
.end
