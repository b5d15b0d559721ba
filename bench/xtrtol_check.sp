Haulshield xtrtol check: the macro settled at rated load, with XSPICE's time-step tolerance set
* The same deck runs once as it stands and once with the xtrtol line removed (make xtrtol_check).
* The controller starts settled (cosim wrapper deposit, V_AES and biases from .ic); window 1 ends
* at 2.125 us.

.param vdd=1.2 vref=0.74
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=1n settle=1 settle_code=26
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.spice
.include settled.spice

.control
set num_threads=1
set xtrtol=7
save v(vaes) v(nlc) v(nls) v(npc) v(nps) v(xcore.out_bleed) v(xcore.out_ref) v(xcore.out_div)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 2.15u 0 0.5n

* ring frequencies over 40 periods inside window 1
meas tran tb0 when v(xcore.out_bleed)=0.37 rise=1 from=1.15u
meas tran tb1 when v(xcore.out_bleed)=0.37 rise=41 from=1.15u
meas tran tr0 when v(xcore.out_ref)=0.37 rise=1 from=1.15u
meas tran tr1 when v(xcore.out_ref)=0.37 rise=41 from=1.15u
meas tran td0 when v(xcore.out_div)=0.3 rise=1 from=1.15u
meas tran td1 when v(xcore.out_div)=0.3 rise=41 from=1.15u
let f_bleed_mhz = 40/(tb1-tb0)/1e6
let f_ref_mhz = 40/(tr1-tr0)/1e6
let f_div_mhz = 40/(td1-td0)/1e6
let bleed_minus_ref = f_bleed_mhz-f_ref_mhz
let div_minus_ref = f_div_mhz-f_ref_mhz

* V_AES and attenuation over 19 load periods of window 1
meas tran vaes_avg avg v(vaes) from=1.15u to=2.1u
meas tran vaes_min min v(vaes) from=1.15u to=2.1u
meas tran vaes_max max v(vaes) from=1.15u to=2.1u
meas tran load_c integ v(nlc) from=1.15u to=2.1u
meas tran load_s integ v(nls) from=1.15u to=2.1u
meas tran pin_c integ v(npc) from=1.15u to=2.1u
meas tran pin_s integ v(nps) from=1.15u to=2.1u
let atten_db = 20*log10(sqrt(load_c^2+load_s^2)/sqrt(pin_c^2+pin_s^2))

print f_bleed_mhz f_ref_mhz f_div_mhz bleed_minus_ref div_minus_ref vaes_avg vaes_min vaes_max atten_db
rusage totiter
rusage time
.endc
.end
