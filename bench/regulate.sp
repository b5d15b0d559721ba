Haulshield regulate: whole macro from PD falling to steady state at rated load
* The controller runs in Icarus through d_cosim; everything else is on transistors.

.param vdd=1.2 vref=0.74
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=200n settle=0 settle_code=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice

* The run goes on five windows past READY's first chance, so that a READY that falls again or a
* rail that leaves the band after tracking has taken over is seen.
.param t_end=12u
.csparam t_end={t_end}
.csparam t_pd={t_pd}
.csparam t_clk={t_clk}

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(nlc) v(nls) v(npc) v(nps) v(ncode) v(nalarm) v(nready) i(Vmload) i(Vsup) i(Vmslices)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n $&t_end 0 0.5n

* hs_alarm releases the controller on the second CLK rising edge after VDDA is up, a few ns after
* PD falls, and window 0 starts there (0.3125 us with the CLK of t_clk = 0). Window 0 lasts eight
* cycles, and window 1 starts at t_search.
let t_start = t_clk + 62.5e-9*(ceil((t_pd+10e-9-t_clk)/62.5e-9)+1)
let t_search = t_start + 0.5e-6

* attenuation over 19 whole load periods inside window 7, where the code holds
let a_from = t_search + 6.025e-6
let a_to = a_from + 0.95e-6
meas tran load_c integ v(nlc) from=$&a_from to=$&a_to
meas tran load_s integ v(nls) from=$&a_from to=$&a_to
meas tran pin_c integ v(npc) from=$&a_from to=$&a_to
meas tran pin_s integ v(nps) from=$&a_from to=$&a_to
let atten_db = 20*log10(sqrt(load_c^2+load_s^2)/sqrt(pin_c^2+pin_s^2))
meas tran iload avg i(Vmload) from=$&a_from to=$&a_to
meas tran ipin avg i(Vsup) from=$&a_from to=$&a_to
meas tran islices avg i(Vmslices) from=$&a_from to=$&a_to
let iload_ua = iload*1e6
let ipin_ua = -ipin*1e6
let iovh_macro_ua = (-ipin-islices)*1e6
meas tran code_held_min min v(ncode) from=$&a_from to=$&a_to
meas tran code_held_max max v(ncode) from=$&a_from to=$&a_to
let atten_code_steps = code_held_max-code_held_min

* READY, and READY with V_AES in band
let band_low = 0.68
let band_high = 0.80
let ready_on = v(nready) gt 0.5
let settled_v = ready_on and (v(vaes) ge band_low) and (v(vaes) le band_high)

* Failing values, kept where READY never rises
let t_ready = t_end
let t_settled = t_end
let t_last = t_end - 1e-9
meas tran t_ready when v(nready)=0.5 rise=1
meas tran t_settled when settled_v=0.5 rise=last
meas tran settled_end find settled_v at=$&t_last

* V_AES and the code from READY's first rise to the end of the run
let vaes_min = 0
let vaes_max = 9
let code_min = 0
let code_max = 130
if t_ready lt t_end
  meas tran vaes_min min v(vaes) from=$&t_ready to=$&t_end
  meas tran vaes_max max v(vaes) from=$&t_ready to=$&t_end
  meas tran code_min min v(ncode) from=$&t_ready to=$&t_end
  meas tran code_max max v(ncode) from=$&t_ready to=$&t_end
end
let code_pp = (code_max-code_min)/2
let code_end = code_max

* Wake-up: PD falling to the time from which READY stays high with V_AES in band to the end. hs_ctrl
* raises READY only once every alarm check has been decided.
let wake_first_us = (t_ready-t_pd)*1e6
let wake_us = (t_end-t_pd)*1e6
if settled_end gt 0.5
  let wake_us = (t_settled-t_pd)*1e6
end

* READY, the code and V_AES of each window; READY falls that follow its first rise are counted.
* READY is read 0.1 us into the next window, after the window's own decision.
let ready_falls = 0
let ready_was = 0
let window = 0
let t_from = t_start
let t_to = t_search
while t_to lt t_end - 0.1e-6
  let t_read = t_to + 0.1e-6
  let t_code = t_to - 25e-9
  let win_low = 0
  let win_high = 9
  let win_code = -1
  let win_ready = 0
  meas tran win_low min v(vaes) from=$&t_from to=$&t_to
  meas tran win_high max v(vaes) from=$&t_from to=$&t_to
  meas tran win_code find v(ncode) at=$&t_code
  meas tran win_ready find v(nready) at=$&t_read
  let ready_now = win_ready gt 0.5
  if ready_was and (ready_now eq 0)
    let ready_falls = ready_falls + 1
  end
  let ready_was = ready_now
  echo window_$&window vaes_min $&win_low vaes_max $&win_high code $&win_code ready_after $&ready_now
  let window = window + 1
  let t_from = t_to
  let t_to = t_from + 1e-6
end

meas tran alarm_max max v(nalarm) from=60n to=$&t_end
let alarms = alarm_max gt 0.5

print atten_db iload_ua ipin_ua iovh_macro_ua atten_code_steps vaes_min vaes_max code_pp code_end wake_us wake_first_us ready_falls alarms
rusage totiter
rusage time
.endc
.end
