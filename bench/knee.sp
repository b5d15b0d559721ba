Haulshield knee: whole macro settled at 0.95 V, VDD falling 20 mV per window until ALARM
* The controller starts settled (cosim wrapper deposit; V_AES, biases and divider tap from .ic).
* Windows end at 0.125 us + k us. From 0.99 V, ALARM rose at 0.91 to 0.93 V. At 0.95 V the divider
* already counts below the reference in window 0, so ALARM rises at 2.125 us, the first window edge
* that the two-window rule allows, and the figure comes from window 1 (0.93 to 0.91 V). That window
* lies at or below the one measured from 0.99 V at every corner and sample. The start therefore
* sets where ALARM rises here, and the trip bench measures the detector's own trip point.

.param vdd=1.2 vref=0.74
.param vsup_start=0.95 vsup_end=0.81 t_ramp=0.125u t_ramp_end=7.125u
.param t_pd=1n settle=1
* Resting code at 0.95 V for each process corner, told apart by the corner's own supply. At tt and
* ss_cold the loop sits at the top code with V_AES below its target (0.71 and 0.60 V), and at
* ff_hot it rests at 39 with V_AES at 0.73 V, from settled runs held at 0.95 V for three windows.
.param settle_code={vdd < 1.17 ? 65 : (vdd > 1.26 ? 39 : 65)}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.include settled.spice
.param vaes_ic={vdd < 1.17 ? 0.60 : (vdd > 1.26 ? 0.73 : 0.71)}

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
