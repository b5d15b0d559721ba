v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=130u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
C {iopin.sym} 50 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} 50 -360 0 0 {name=p2 lab=PD}
C {iopin.sym} 50 -320 0 0 {name=p3 lab=VDDA}
T {W=130u L=0.13u, 52 fingers: 1.8 mV at 120 uA (tt), 0.78 uA off at ff_hot, 1.32 V} 280 -60 0 0 0.2 0.2 {}
