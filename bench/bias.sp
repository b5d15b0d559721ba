Haulshield bias generators loaded by the slice array, from PD falling
.param vdd=1.2
.param tpd=200n

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/hs_bias_top.spice
.include ../build/xschem/hs_bias_casc.spice
.include ../spice/hs_slices.spice

.option method=gear reltol=1e-3

* supply
VSUP SUP 0 {vdd}
RSUP SUP VDD 0.5
VITOP VDD VDDT 0
VICAS VDD VDDC 0

* PD from its pad driver, PDB from a kit inverter on VDD
VPD PDSRC 0 PWL(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
RPD PDSRC PD 1k
XPDB PDB PD VDD 0 sg13g2_inv_1

* every slice enabled as PD falls, through kit inverters as at the controller's edge
VEN ENSRC 0 PWL(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
REN ENSRC ENIN 1k
XE0 EN0 ENIN VDD 0 sg13g2_inv_1
XE1 EN1 ENIN VDD 0 sg13g2_inv_1
XE2 EN2 ENIN VDD 0 sg13g2_inv_1
XE3 EN3 ENIN VDD 0 sg13g2_inv_1
XE4 EN4 ENIN VDD 0 sg13g2_inv_1
XE5 EN5 ENIN VDD 0 sg13g2_inv_1
XE6 EN6 ENIN VDD 0 sg13g2_inv_1
XE7 EN7 ENIN VDD 0 sg13g2_inv_1
XE8 EN8 ENIN VDD 0 sg13g2_inv_1
XE9 EN9 ENIN VDD 0 sg13g2_inv_1
XE10 EN10 ENIN VDD 0 sg13g2_inv_1
XE11 EN11 ENIN VDD 0 sg13g2_inv_1
XE12 EN12 ENIN VDD 0 sg13g2_inv_1
XE13 EN13 ENIN VDD 0 sg13g2_inv_1
XE14 EN14 ENIN VDD 0 sg13g2_inv_1
XE15 EN15 ENIN VDD 0 sg13g2_inv_1
XE16 EN16 ENIN VDD 0 sg13g2_inv_1
XE17 EN17 ENIN VDD 0 sg13g2_inv_1
XE18 EN18 ENIN VDD 0 sg13g2_inv_1
XE19 EN19 ENIN VDD 0 sg13g2_inv_1
XE20 EN20 ENIN VDD 0 sg13g2_inv_1
XE21 EN21 ENIN VDD 0 sg13g2_inv_1
XE22 EN22 ENIN VDD 0 sg13g2_inv_1
XE23 EN23 ENIN VDD 0 sg13g2_inv_1
XE24 EN24 ENIN VDD 0 sg13g2_inv_1
XE25 EN25 ENIN VDD 0 sg13g2_inv_1
XE26 EN26 ENIN VDD 0 sg13g2_inv_1
XE27 EN27 ENIN VDD 0 sg13g2_inv_1
XE28 EN28 ENIN VDD 0 sg13g2_inv_1
XE29 EN29 ENIN VDD 0 sg13g2_inv_1
XE30 EN30 ENIN VDD 0 sg13g2_inv_1
XE31 EN31 ENIN VDD 0 sg13g2_inv_1
XE32 EN32 ENIN VDD 0 sg13g2_inv_1

* bias generators
XTOP VDDT 0 PDB VBP hs_bias_top
XCAS VDDC 0 PDB VBC hs_bias_casc

* slice array, VAES held near 0.74 V in place of the load
XS VDD 0 VBP VBC PDB VAES
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10
+ EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21
+ EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32
+ hs_slices
VLOAD LOAD 0 0.74
RLOAD VAES LOAD 10

.control
set num_threads=1
save v(vbp) v(vbc) v(pd) v(vdd) v(vaes) i(vitop) i(vicas) i(vload)
tran 0.2n 2.2u 0 1n

* PD edge, taken from the waveform so that no measure can fail
let t_end = time[length(time)-1]
let pd_low = v(pd) lt 0.5*v(vdd)
let t_pd = vecmin(time + 1*(1 - pd_low))

* final values, averaged over the last 200 ns
let tail = time ge (t_end - 200n)
let vbp_final = mean(v(vbp)*tail)/mean(tail)
let vbc_final = mean(v(vbc)*tail)/mean(tail)

* last sample outside 5 mV, then the first sample after it
let vbp_out = abs(v(vbp) - vbp_final) gt 5m
let vbc_out = abs(v(vbc) - vbc_final) gt 5m
let vbp_t = vecmin(time + 1*(time le vecmax(vbp_out*time)))
let vbc_t = vecmin(time + 1*(time le vecmax(vbc_out*time)))

* a generator stuck at VDD, or a PD that never fell, reads as 1 ms
let vdd_final = mean(v(vdd)*tail)/mean(tail)
let running = (t_pd lt t_end) * ((vdd_final - vbp_final) gt 0.2) * ((vdd_final - vbc_final) gt 0.2)
let vbp_settle_ns = running*1e9*(vbp_t - t_pd) + (1 - running)*1e6
let vbc_settle_ns = running*1e9*(vbc_t - t_pd) + (1 - running)*1e6

* drift over the last microsecond shows that the final value is final
let last_us = time ge (t_end - 1u)
let vbp_drift_mv = 1e3*vecmax(abs(v(vbp) - vbp_final)*last_us)
let vbc_drift_mv = 1e3*vecmax(abs(v(vbc) - vbc_final)*last_us)

* currents at the end of the run
let itop_ua = 1e6*mean(i(vitop)*tail)/mean(tail)
let icas_ua = 1e6*mean(i(vicas)*tail)/mean(tail)
let islice_ua = 1e6*mean(i(vload)*tail)/mean(tail)/32.5

echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vbc_settle_ns = $&vbc_settle_ns"
echo "vbp_final = $&vbp_final"
echo "vbc_final = $&vbc_final"
echo "vbp_drift_mv = $&vbp_drift_mv"
echo "vbc_drift_mv = $&vbc_drift_mv"
echo "itop_ua = $&itop_ua"
echo "icas_ua = $&icas_ua"
echo "islice_ua = $&islice_ua"
rusage time
.endc
.end
