v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=1.68u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 220 -200 0 0 {name=l2 lab=VR}
C {lab_pin.sym} 220 -230 0 0 {name=l3 lab=VR}
C {lab_pin.sym} 220 -170 0 0 {name=l4 lab=nand}
T {W=0.53u L=1.68u: L sets 61 MHz and 1.9 uA at 0.74 V, and the 4 um2 of gate sets matching} 240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 1020 -200 0 0 {name=l6 lab=VR}
C {lab_pin.sym} 1020 -230 0 0 {name=l7 lab=VR}
C {lab_pin.sym} 1020 -170 0 0 {name=l8 lab=nand}
T {minimum: only parks the ring, EN is above VR when on} 1040 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=1.68u w=0.265u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=nand}
C {lab_pin.sym} 220 30 0 0 {name=l12 lab=stack}
T {W=0.265u L=1.68u: half the PMOS width, same L} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=stack}
C {lab_pin.sym} 220 230 0 0 {name=l16 lab=VSS}
T {short and full gate drive, so it adds little delay} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M5 l=1.68u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l17 lab=nand}
C {lab_pin.sym} 1820 -200 0 0 {name=l18 lab=VR}
C {lab_pin.sym} 1820 -230 0 0 {name=l19 lab=VR}
C {lab_pin.sym} 1820 -170 0 0 {name=l20 lab=OUTB}
T {W=0.53u L=1.68u: as M1} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6 l=1.68u w=0.265u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=nand}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=OUTB}
C {lab_pin.sym} 1820 30 0 0 {name=l24 lab=VSS}
T {W=0.265u L=1.68u: as M3} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=M7 l=1.68u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -200 0 0 {name=l25 lab=OUTB}
C {lab_pin.sym} 2620 -200 0 0 {name=l26 lab=VR}
C {lab_pin.sym} 2620 -230 0 0 {name=l27 lab=VR}
C {lab_pin.sym} 2620 -170 0 0 {name=l28 lab=OUT}
T {W=0.53u L=1.68u: as M1} 2640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M8 l=1.68u w=0.265u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l29 lab=OUTB}
C {lab_pin.sym} 2620 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2620 -30 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 2620 30 0 0 {name=l32 lab=VSS}
T {W=0.265u L=1.68u: as M3} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 3400 -70 0 0 {name=l34 lab=VSS}
T {1 fF: 15 um route to the level shifter} 3420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3400 70 0 0 {name=l35 lab=OUTB}
C {lab_pin.sym} 3400 130 0 0 {name=l36 lab=VSS}
T {1 fF: as C1} 3420 90 0 0 0.2 0.2 {}
C {iopin.sym} 50 -360 0 0 {name=p1 lab=VR}
C {iopin.sym} 50 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 50 -280 0 0 {name=p3 lab=EN}
C {opin.sym} 50 -240 0 0 {name=p4 lab=OUT}
C {opin.sym} 50 -200 0 0 {name=p5 lab=OUTB}
