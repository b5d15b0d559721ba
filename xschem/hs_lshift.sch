v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 220 100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=outb}
C {lab_pin.sym} 220 130 0 0 {name=l4 lab=VSS}
T {W=0.6u: must overpower M3 with only 0.63 V of gate drive} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 920 100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 920 70 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 920 130 0 0 {name=l8 lab=VSS}
T {W=0.6u: as M1} 940 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 220 -200 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 220 -170 0 0 {name=l12 lab=outb}
T {L=1.2u: weak pull-up keeps contention under 4 uA} 240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M4 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l13 lab=outb}
C {lab_pin.sym} 920 -200 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 920 -230 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 920 -170 0 0 {name=l16 lab=OUT}
T {L=1.2u: as M3} 940 -220 0 0 0.2 0.2 {}
C {iopin.sym} 50 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 50 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 50 -280 0 0 {name=p3 lab=IN}
C {ipin.sym} 50 -240 0 0 {name=p4 lab=INB}
C {opin.sym} 50 -200 0 0 {name=p5 lab=OUT}
