Haulshield load stop: the accelerator's clock bank stops at a legal supply and restarts
* Settled at rated load (cosim wrapper deposit; V_AES, biases and divider tap from .ic). The clock
* bank, four fifths of the load, stops in window 2 and restarts in window 7 while the data
* inverters go on. Windows end at 0.125 us + k us. Run at ss_cold by make load_stop.

.param vdd=1.14 vref=0.74
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=1n settle=1
* settled code at the corner's own supply
.param settle_code={vdd < 1.17 ? 50 : (vdd > 1.26 ? 22 : 26)}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.include settled.spice
.param t_load_stop=1.545u t_load_restart=6.545u

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(ncode) v(nalarm) v(nlc) v(nls) v(npc) v(nps)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 12.125u 0 0.5n

* one line of figures a window, less a load period at each end for the attenuation
let window = 1
while window <= 11
  let t_from = 0.125e-6 + (window-1)*1e-6
  let t_to = t_from + 1e-6
  let a_from = t_from + 25e-9
  let a_to = t_to - 25e-9
  meas tran vaes_low min v(vaes) from=$&t_from to=$&t_to
  meas tran vaes_high max v(vaes) from=$&t_from to=$&t_to
  meas tran code_now find v(ncode) at=$&a_to
  meas tran alarm_now max v(nalarm) from=$&t_from to=$&t_to
  meas tran load_c integ v(nlc) from=$&a_from to=$&a_to
  meas tran load_s integ v(nls) from=$&a_from to=$&a_to
  meas tran pin_c integ v(npc) from=$&a_from to=$&a_to
  meas tran pin_s integ v(nps) from=$&a_from to=$&a_to
  let atten = 20*log10(sqrt(load_c^2+load_s^2)/sqrt(pin_c^2+pin_s^2))
  echo window_$&window vaes_min $&vaes_low vaes_max $&vaes_high code $&code_now alarm $&alarm_now atten_db $&atten
  let window = window + 1
end

meas tran vaes_top max v(vaes) from=0.125u to=12.125u
meas tran alarm_max max v(nalarm) from=0.125u to=12.125u
let alarms = alarm_max gt 0.5
print vaes_top alarms
rusage totiter
rusage time
.endc
.end
