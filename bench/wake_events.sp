Haulshield wake-up events: the macro woken from PD with the load held back or the supply low
* Run by make start_after_ready (the clock bank starts at READY) and make wake_0v95 (VDD at
* 0.95 V throughout). PD falls at 0.2 us, so window 0, of eight cycles, ends at 0.8125 us and
* window k at 0.8125 us + k us.

.param vdd=1.2 vref=0.74 vsup=1.2 load_on=0
.param vsup_start={vsup} vsup_end={vsup} t_ramp=1 t_ramp_end=2
.param t_pd=200n settle=0 settle_code=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.param t_load_on={load_on}

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(ncode) v(nalarm) v(nready) v(nlc) v(nls) v(npc) v(nps)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 12.8125u 0 0.5n

* one line of figures a window from window 5, less a load period at each end for the attenuation
let window = 5
while window <= 11
  let t_from = -0.1875e-6 + window*1e-6
  let t_to = t_from + 1e-6
  let a_from = t_from + 25e-9
  let a_to = t_to - 25e-9
  meas tran vaes_low min v(vaes) from=$&t_from to=$&t_to
  meas tran vaes_high max v(vaes) from=$&t_from to=$&t_to
  meas tran code_now find v(ncode) at=$&a_to
  meas tran alarm_now max v(nalarm) from=$&t_from to=$&t_to
  meas tran ready_now max v(nready) from=$&t_from to=$&t_to
  meas tran load_c integ v(nlc) from=$&a_from to=$&a_to
  meas tran load_s integ v(nls) from=$&a_from to=$&a_to
  meas tran pin_c integ v(npc) from=$&a_from to=$&a_to
  meas tran pin_s integ v(nps) from=$&a_from to=$&a_to
  let atten = 20*log10(sqrt(load_c^2+load_s^2)/sqrt(pin_c^2+pin_s^2))
  echo window_$&window vaes_min $&vaes_low vaes_max $&vaes_high code $&code_now ready $&ready_now alarm $&alarm_now atten_db $&atten
  let window = window + 1
end

* READY's and ALARM's low times after PD falls, so that one that never rises reads as the whole run
let ready_low_v = 1-v(nready)
meas tran ready_low integ ready_low_v from=200n to=12.8125u
let wake_us = ready_low*1e6
let alarm_low_v = 1-v(nalarm)
meas tran alarm_low integ alarm_low_v from=200n to=12.8125u
let alarm_us = alarm_low*1e6
print wake_us alarm_us
rusage totiter
rusage time
.endc
.end
