Haulshield slice saturation: Vds - Vdsat of MT and MC in a unit slice on both bias generators
.param vdd=1.2 vaes=0.74

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/hs_bias_top.spice
.include ../build/xschem/hs_bias_casc.spice
.include ../build/xschem/hs_slice.spice

* One unit slice stands for the array: every slice sits at the same bias, and the drawn array's
* devices are renumbered, so the operating point is read from the leaf's schematic.
VSUP VDD 0 {vdd}
VPDB PDB 0 {vdd}
VEN EN 0 {vdd}
XTOP VDD 0 PDB VBP hs_bias_top
XCAS VDD 0 PDB VBC hs_bias_casc
XS VDD 0 VBP VBC EN PDB VAES hs_slice
VHOLD VAES 0 {vaes}

.control
set num_threads=1
op

* PSP's vdss is the drain saturation voltage, both taken as magnitudes for the PMOS
let mt_margin_mv = 1e3*(abs(@n.xs.xmt.nsg13_lv_pmos[vds]) - abs(@n.xs.xmt.nsg13_lv_pmos[vdss]))
let mc_margin_mv = 1e3*(abs(@n.xs.xmc.nsg13_lv_pmos[vds]) - abs(@n.xs.xmc.nsg13_lv_pmos[vdss]))
let sat_margin_mv = mt_margin_mv
if mc_margin_mv lt mt_margin_mv
  let sat_margin_mv = mc_margin_mv
end
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let islice_ua = 1e6*i(vhold)
echo "sat_margin_mv = $&sat_margin_mv"
echo "mt_margin_mv = $&mt_margin_mv"
echo "mc_margin_mv = $&mc_margin_mv"
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
echo "islice_ua = $&islice_ua"
rusage time
.endc
.end
