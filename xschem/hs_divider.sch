v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R1 w=2e-6 l=91.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=VDIV}
T {11.9k: 50k in all sets 24 uA at 1.2 V, w=2u for ratio matching} 220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R2 w=2e-6 l=293.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l3 lab=VDIV}
C {lab_pin.sym} 200 130 0 0 {name=l4 lab=VSS}
T {38.1k: unloaded ratio 0.7626, which the 1.9 uA ring load pulls to 0.745 at the trip} 220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l5 lab=VDIV}
C {lab_pin.sym} 1000 130 0 0 {name=l6 lab=VSS}
T {9.6 pF: ring ripple about 3 mV, 80 ns with the 9k source} 1020 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 100 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l7 lab=VDIV}
C {lab_pin.sym} 1600 130 0 0 {name=l8 lab=VSS}
T {10 fF: route to the divider ring in the centroid} 1620 90 0 0 0.2 0.2 {}
C {iopin.sym} 50 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 50 -320 0 0 {name=p2 lab=VSS}
C {opin.sym} 50 -280 0 0 {name=p3 lab=VDIV}
