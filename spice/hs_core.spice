* hs_core: the Haulshield macro less its controller, which the benches attach as d_cosim or kit cells
.include ../build/xschem/hs_header.spice
.include ../build/xschem/hs_bias_top.spice
.include ../build/xschem/hs_bias_casc.spice
.include ../build/xschem/hs_vaes_cap.spice
.include ../build/xschem/hs_lshift.spice
.include hs_slices.spice
.include hs_sense.spice

.subckt hs_core VDD VDDS VSS VAES VREF PD VDDA PDB SLEEP CK_BLEED CK_REF CK_DIV
+ EN_N0 EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 EN_N8 EN_N9 EN_N10 EN_N11 EN_N12 EN_N13 EN_N14 EN_N15 EN_N16 EN_N17 EN_N18 EN_N19 EN_N20 EN_N21 EN_N22 EN_N23 EN_N24 EN_N25 EN_N26 EN_N27 EN_N28 EN_N29 EN_N30 EN_N31 EN_N32

* power-down edge, always on
* smallest kit cells: PDB drives 33 slice gates and the biases (about 0.1 pF), PDH the header's gate
XPDB PDB PD VDD VSS sg13g2_inv_1
XPDH PDH PD VDD VSS sg13g2_buf_1
Xheader VDD PDH VDDA hs_header

* controller power-good, always on
* SLEEP is high while PD is high or VDDA is not up, and hs_alarm holds hs_ctrl in reset on it.
XSLEEP SLEEP PD VDDA VDD VSS sg13g2_nand2b_1

* gate biases
Xbias_top VDD VSS PDB VBP hs_bias_top
Xbias_casc VDD VSS PDB VBC hs_bias_casc

* slice enables from the controller, one kit inverter each on VDDA
* inv_1: each drives one slice's EN, about 5 fF, and settles well inside a CLK cycle
XEN0 EN0 EN_N0 VDDA VSS sg13g2_inv_1
XEN1 EN1 EN_N1 VDDA VSS sg13g2_inv_1
XEN2 EN2 EN_N2 VDDA VSS sg13g2_inv_1
XEN3 EN3 EN_N3 VDDA VSS sg13g2_inv_1
XEN4 EN4 EN_N4 VDDA VSS sg13g2_inv_1
XEN5 EN5 EN_N5 VDDA VSS sg13g2_inv_1
XEN6 EN6 EN_N6 VDDA VSS sg13g2_inv_1
XEN7 EN7 EN_N7 VDDA VSS sg13g2_inv_1
XEN8 EN8 EN_N8 VDDA VSS sg13g2_inv_1
XEN9 EN9 EN_N9 VDDA VSS sg13g2_inv_1
XEN10 EN10 EN_N10 VDDA VSS sg13g2_inv_1
XEN11 EN11 EN_N11 VDDA VSS sg13g2_inv_1
XEN12 EN12 EN_N12 VDDA VSS sg13g2_inv_1
XEN13 EN13 EN_N13 VDDA VSS sg13g2_inv_1
XEN14 EN14 EN_N14 VDDA VSS sg13g2_inv_1
XEN15 EN15 EN_N15 VDDA VSS sg13g2_inv_1
XEN16 EN16 EN_N16 VDDA VSS sg13g2_inv_1
XEN17 EN17 EN_N17 VDDA VSS sg13g2_inv_1
XEN18 EN18 EN_N18 VDDA VSS sg13g2_inv_1
XEN19 EN19 EN_N19 VDDA VSS sg13g2_inv_1
XEN20 EN20 EN_N20 VDDA VSS sg13g2_inv_1
XEN21 EN21 EN_N21 VDDA VSS sg13g2_inv_1
XEN22 EN22 EN_N22 VDDA VSS sg13g2_inv_1
XEN23 EN23 EN_N23 VDDA VSS sg13g2_inv_1
XEN24 EN24 EN_N24 VDDA VSS sg13g2_inv_1
XEN25 EN25 EN_N25 VDDA VSS sg13g2_inv_1
XEN26 EN26 EN_N26 VDDA VSS sg13g2_inv_1
XEN27 EN27 EN_N27 VDDA VSS sg13g2_inv_1
XEN28 EN28 EN_N28 VDDA VSS sg13g2_inv_1
XEN29 EN29 EN_N29 VDDA VSS sg13g2_inv_1
XEN30 EN30 EN_N30 VDDA VSS sg13g2_inv_1
XEN31 EN31 EN_N31 VDDA VSS sg13g2_inv_1
XEN32 EN32 EN_N32 VDDA VSS sg13g2_inv_1

* slice array and V_AES capacitor
Xslices VDDS VSS VBP VBC PDB VAES
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 hs_slices
Xcap VAES VSS hs_vaes_cap

* rings, divider and level shifters
Xsense VDDA VSS VAES VREF PDB OUT_BLEED OUTB_BLEED OUT_REF OUTB_REF OUT_DIV OUTB_DIV hs_sense
Xls_bleed VDDA VSS OUT_BLEED OUTB_BLEED LS_BLEED hs_lshift
Xls_ref VDDA VSS OUT_REF OUTB_REF LS_REF hs_lshift
Xls_div VDDA VSS OUT_DIV OUTB_DIV LS_DIV hs_lshift

* ring clocks into the controller
* buf_1 on each, so the three rings see the same load
XCK_BLEED CK_BLEED LS_BLEED VDDA VSS sg13g2_buf_1
XCK_REF CK_REF LS_REF VDDA VSS sg13g2_buf_1
XCK_DIV CK_DIV LS_DIV VDDA VSS sg13g2_buf_1
.ends hs_core
