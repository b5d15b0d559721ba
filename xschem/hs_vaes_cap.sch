v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=80 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VAES}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=VSS}
C {iopin.sym} 50 -400 0 0 {name=p1 lab=VAES}
C {iopin.sym} 50 -360 0 0 {name=p2 lab=VSS}
T {80 plates of 50u x 50u: 300 pF at 1.5 fF/um2, 0.2 mm2} 260 -20 0 0 0.2 0.2 {}
