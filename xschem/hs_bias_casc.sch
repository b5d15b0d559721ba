v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l1 lab=VBC}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} 220 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=VBC}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=PDB}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=VBC}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l13 lab=MID}
C {lab_pin.sym} 180 250 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 220 280 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l17 lab=VBC}
C {lab_pin.sym} 500 130 0 0 {name=l18 lab=VSS}
C {iopin.sym} 50 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 50 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 50 -320 0 0 {name=p3 lab=PDB}
C {opin.sym} 50 -280 0 0 {name=p4 lab=VBC}
T {MP1 W=1.2u, MN1 W=0.9u L=1u: 10 uA at tt, VBC at 0.50 V (ss_cold) to 0.59 V (ff_hot)} 280 -160 0 0 0.2 0.2 {}
T {The ratio splits the headroom: about 0.15 V for MT and 0.19 V for MC at ss_cold, 1.14 V, VAES 0.80 V} 280 -140 0 0 0.2 0.2 {}
T {MN2, MP2: open the path and pull VBC to VDD in power-down, so MC is off as well as MT} 280 280 0 0 0.2 0.2 {}
T {C1 10 pF to VSS: holds VBC against VAES ripple through the MC overlap, and returns that current to ground rather than to the pin} 560 40 0 0 0.2 0.2 {}
