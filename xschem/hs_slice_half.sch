v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MT l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l1 lab=SRC}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 320 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MC l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l5 lab=VAES}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=VBC}
C {lab_pin.sym} 320 70 0 0 {name=l7 lab=SRC}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=SRC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -70 0 0 {name=l17 lab=GATE}
C {lab_pin.sym} -220 -100 0 0 {name=l18 lab=PDB}
C {lab_pin.sym} -180 -130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -180 -100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 230 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} -320 200 0 0 {name=l22 lab=EN}
C {lab_pin.sym} -280 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -280 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} -320 400 0 0 {name=l26 lab=EN}
C {lab_pin.sym} -280 430 0 0 {name=l27 lab=NI}
C {lab_pin.sym} -280 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 550 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 520 0 0 {name=l29 lab=NI}
C {lab_pin.sym} -320 550 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} -280 580 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -280 550 0 0 {name=l32 lab=VSS}
C {iopin.sym} 50 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 50 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 50 -320 0 0 {name=p3 lab=VBP}
C {ipin.sym} 50 -280 0 0 {name=p4 lab=VBC}
C {ipin.sym} 50 -240 0 0 {name=p5 lab=EN}
C {ipin.sym} 50 -200 0 0 {name=p6 lab=PDB}
C {iopin.sym} 50 -160 0 0 {name=p7 lab=VAES}
T {MT W=16u L=0.5u, 8 fingers of 2u: half the unit slice} 380 -140 0 0 0.2 0.2 {}
T {L=0.5u keeps the mirror from the bias diode (0.5 V across it) close with only 0.15 V across MT} 380 -120 0 0 0.2 0.2 {}
T {MC W=10u L=0.5u, own well: half the unit slice} 380 60 0 0 0.2 0.2 {}
T {MPS is a PMOS on ENB: an NMOS on EN stays subthreshold at ss_cold (VBP 0.67 V, EN 1.14 V) and takes about 1 us to settle GATE even at W=2u} 60 340 0 0 0.2 0.2 {}
T {MPI, MNI: local ENB, minimum size} -440 250 0 0 0.2 0.2 {}
T {MNP opens the local inverter in power-down: EN then follows the collapsing VDDA, and at EN = 0.3 V the 33 inverters drew 18 uA at ff_hot} -440 590 0 0 0.2 0.2 {}
T {MPE, MPD minimum size: hold GATE at VDD while EN or PDB is low} -260 -170 0 0 0.2 0.2 {}
