v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.5u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=PDB}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=MID1}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN2 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l13 lab=MID1}
C {lab_pin.sym} 180 250 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 220 280 0 0 {name=l15 lab=MID2}
C {lab_pin.sym} 220 250 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=MID2}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=PDB}
C {lab_pin.sym} 220 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 500 -70 0 0 {name=l22 lab=VDD}
C {iopin.sym} 50 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 50 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 50 -320 0 0 {name=p3 lab=PDB}
C {opin.sym} 50 -280 0 0 {name=p4 lab=VBP}
T {MP1 is the A and B pull-ups of the NAND, 9 fingers of 2u, the same finger as MT} 280 -160 0 0 0.2 0.2 {}
T {MN1, MN2 W=0.8u L=1u: set 15 uA at tt and put VBP about 0.1 V of overdrive below VDD minus Vth} 280 60 0 0 0.2 0.2 {}
T {MN3, MP2: the PDB input, opens the stack and pulls VBP to VDD in power-down} 280 430 0 0 0.2 0.2 {}
T {C1 10 pF to VDD: VAES couples into VBP through the cascode and the overlap of MT, and 33 MT gates turn any VBP ripple into output current. 2 pF gave 165 uS at 20 MHz, 10 pF gives 53 uS (tt, VAES 0.80 V)} 560 -160 0 0 0.2 0.2 {}
