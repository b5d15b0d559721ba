Haulshield load step: the clock bank stops and restarts, with READY held to the V_AES band
* Settled at rated load as in load_stop.sp. The clock bank, four fifths of the load, stops in
* window 2 and restarts in window 5 while the loop is still re-acquiring, so the restart is a burst
* onto a rail that the stop has lifted. Window k ends at 0.125 us + k us. make load_step runs it
* with a stop long enough to settle as well.

.param vdd=1.2 vref=0.74
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=1n settle=1
* settled code at the corner's own supply
.param settle_code={vdd < 1.17 ? 50 : (vdd > 1.26 ? 22 : 26)}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.include settled.spice

* Step times, each 45 ns into a load period, and the end of the run. Only the whole windows before
* t_end are judged.
.param t_load_stop=1.545u t_load_restart=4.545u t_end=14.125u
* Windows excused from the READY figures at each step, the step's own window included. READY can
* only learn of a step from the counts of the windows that follow it. Window 1 settles the biases
* and V_AES from .ic, which the regulate rows cover, so judging starts with window 2.
.param grace=2 first_window=2
.csparam t_load_stop={t_load_stop}
.csparam t_load_restart={t_load_restart}
.csparam t_end={t_end}
.csparam grace={grace}
.csparam first_window={first_window}

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(vaes) v(nready) v(nalarm) v(ncode)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n $&t_end 0 0.5n

* band and windows
let band_low = 0.68
let band_high = 0.80
let window_stop = floor((t_load_stop-0.125e-6)/1e-6) + 1
let window_restart = floor((t_load_restart-0.125e-6)/1e-6) + 1
let window_last = floor((t_end-0.125e-6)/1e-6 + 1e-3)
let stop_end = t_load_restart
if stop_end gt t_end
  let stop_end = t_end
end

* READY follows each window's end by about 0.5 ns. Over the first 2 ns of a window, V_AES is held
* against READY as it stands at 2 ns, the window's own decision, and not the one before it.
let ready_lag = 2e-9

* READY high with V_AES outside the band, and V_AES seen only while READY is high
let ready_on = v(nready) gt 0.5
let ready_out = ready_on and ((v(vaes) lt band_low) or (v(vaes) gt band_high))
let vaes_ready_low = v(vaes) + 9*(1-ready_on)
let vaes_ready_high = v(vaes)*ready_on

let lowest = 9
let highest = 0
let ready_seen = 0
let out_count = 0
let recovery_stop = -1
let recovery_restart = -1
let excursion_stop_windows = 0
let excursion_restart_windows = 0

* one line a window
let window = 1
while window le window_last
  let t_from = 0.125e-6 + (window-1)*1e-6
  let t_to = t_from + 1e-6
  let r_from = t_from + ready_lag
  let t_code = t_to - 25e-9

  * Failing values, kept if a measure fails
  let win_low = 0
  let win_high = 9
  let win_code = -1
  let win_ready_min = 0
  let win_ready_max = 0
  let win_alarm = 1
  let win_out = 1
  let win_ready_low = 0
  let win_ready_high = 9
  let head_low = 0
  let head_high = 9
  let head_ready = 1

  meas tran win_low min v(vaes) from=$&t_from to=$&t_to
  meas tran win_high max v(vaes) from=$&t_from to=$&t_to
  meas tran win_code find v(ncode) at=$&t_code
  meas tran win_alarm max v(nalarm) from=$&t_from to=$&t_to
  meas tran win_ready_min min v(nready) from=$&r_from to=$&t_to
  meas tran win_ready_max max v(nready) from=$&r_from to=$&t_to
  meas tran win_out max ready_out from=$&r_from to=$&t_to
  meas tran win_ready_low min vaes_ready_low from=$&r_from to=$&t_to
  meas tran win_ready_high max vaes_ready_high from=$&r_from to=$&t_to
  meas tran head_low min v(vaes) from=$&t_from to=$&r_from
  meas tran head_high max v(vaes) from=$&t_from to=$&r_from
  meas tran head_ready find v(nready) at=$&r_from
  if head_ready gt 0.5
    if head_low lt win_ready_low
      let win_ready_low = head_low
    end
    if head_high gt win_ready_high
      let win_ready_high = head_high
    end
    if (head_low lt band_low) or (head_high gt band_high)
      let win_out = 1
    end
  end

  * READY figures outside the excused windows
  let excused = (window lt first_window) or ((window ge window_stop) and (window lt window_stop+grace)) or ((window ge window_restart) and (window lt window_restart+grace))
  let counted = 1 - excused
  if counted
    if win_out gt 0.5
      let out_count = out_count + 1
    end
    if win_ready_max gt 0.5
      let ready_seen = 1
      if win_ready_low lt lowest
        let lowest = win_ready_low
      end
      if win_ready_high gt highest
        let highest = win_ready_high
      end
    end
  end

  * first window with READY high and V_AES in band throughout, after each step
  let settled = (win_ready_min gt 0.5) and (win_low ge band_low) and (win_high le band_high)
  if settled and (recovery_stop lt 0) and (window ge window_stop) and (window lt window_restart)
    let recovery_stop = window - window_stop
  end
  if settled and (recovery_restart lt 0) and (window ge window_restart)
    let recovery_restart = window - window_restart
  end

  * V_AES out of band in the part of the window after each step
  let s_from = t_from
  if s_from lt t_load_stop
    let s_from = t_load_stop
  end
  let s_to = t_to
  if s_to gt stop_end
    let s_to = stop_end
  end
  if s_from lt s_to
    let s_low = 0
    let s_high = 9
    meas tran s_low min v(vaes) from=$&s_from to=$&s_to
    meas tran s_high max v(vaes) from=$&s_from to=$&s_to
    if (s_low lt band_low) or (s_high gt band_high)
      let excursion_stop_windows = excursion_stop_windows + 1
    end
  end
  let s_from = t_from
  if s_from lt t_load_restart
    let s_from = t_load_restart
  end
  if s_from lt t_to
    let s_low = 0
    let s_high = 9
    meas tran s_low min v(vaes) from=$&s_from to=$&t_to
    meas tran s_high max v(vaes) from=$&s_from to=$&t_to
    if (s_low lt band_low) or (s_high gt band_high)
      let excursion_restart_windows = excursion_restart_windows + 1
    end
  end

  echo window_$&window vaes_min $&win_low vaes_max $&win_high code $&win_code ready_min $&win_ready_min ready_max $&win_ready_max alarm $&win_alarm ready_out $&win_out counted $&counted
  let window = window + 1
end

* A READY that is never high in the judged windows reads as a failing band. The restart that has
* not settled by the end reads as every window searched plus 100. The stop's recovery counts only
* where the stop lasted long enough to settle.
if ready_seen
  let vaes_min = lowest
  let vaes_max = highest
else
  let vaes_min = 0
  let vaes_max = 9
end
if recovery_restart lt 0
  let recovery_restart = window_last - window_restart + 101
end
let recovery_windows = recovery_restart
if recovery_stop gt recovery_restart
  let recovery_windows = recovery_stop
end
let ready_out_windows = out_count

* load contract: the peak after the stop and the trough after the restart
let excursion_stop_max_v = 9
let excursion_restart_min_v = 0
meas tran excursion_stop_max_v max v(vaes) from=$&t_load_stop to=$&stop_end
meas tran excursion_restart_min_v min v(vaes) from=$&t_load_restart to=$&t_end

let alarm_max = 1
meas tran alarm_max max v(nalarm) from=60n to=$&t_end
let alarms = alarm_max gt 0.5

* recovery_stop stays -1 where the restart came before the stop had settled
print vaes_min vaes_max ready_out_windows recovery_windows recovery_stop recovery_restart excursion_stop_max_v excursion_restart_min_v excursion_stop_windows excursion_restart_windows alarms
rusage totiter
rusage time
.endc
.end
