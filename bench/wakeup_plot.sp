Haulshield wake-up waveforms at tt for the datasheet plot (make plots)
* Same harness and stimulus as the regulate bench, run at the typical corner by make plots.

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
save v(vaes) v(ncode) v(nready) v(nalarm) i(Vsup) i(Vmload)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 8.35u 0 0.5n
linearize
set wr_singlescale
set wr_vecnames
wrdata wakeup_tt.txt v(vaes) v(ncode) v(nready) v(nalarm) i(Vsup) i(Vmload)
meas tran vaes_end avg v(vaes) from=7.3u to=8.3u
print vaes_end
.endc
.end
