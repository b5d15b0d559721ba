v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1_1 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 200 -270 0 0 {name=l2 lab=r1_1}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1_2 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=r1_1}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=r1_2}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R1_3 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l5 lab=r1_2}
C {lab_pin.sym} 600 -270 0 0 {name=l6 lab=VDIV}
T {R1: 3 units of 3.85k, VDDA to VDIV; R2: 10 units, VDIV to VSS. 50k in all sets 24 uA at 1.2 V.} 200 -420 0 0 0.3 0.3 {}
T {Unloaded ratio 10/13 = 0.7692; at the trip (0.99 V) the drawn divider ring's 2 uA pulls VDIV 18 mV below it. Units of one size keep} 200 -390 0 0 0.2 0.2 {}
T {the ratio to their count; the layout interleaves them in one row (R1 at every fourth place) between two grounded dummies.} 200 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2_1 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=VDIV}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=r2_1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2_2 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=r2_1}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=r2_2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2_3 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=r2_2}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=r2_3}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2_4 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=r2_3}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=r2_4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2_5 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=r2_4}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=r2_5}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2_6 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=r2_5}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=r2_6}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2_7 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l19 lab=r2_6}
C {lab_pin.sym} 1400 30 0 0 {name=l20 lab=r2_7}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2_8 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=r2_7}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=r2_8}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2_9 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 lab=r2_8}
C {lab_pin.sym} 1800 30 0 0 {name=l24 lab=r2_9}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2_10 w=2e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l25 lab=r2_9}
C {lab_pin.sym} 2000 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l27 lab=VDIV}
C {lab_pin.sym} 200 330 0 0 {name=l28 lab=VSS}
T {9.7 pF: 80 um x 80 um as four units, since one MIM may not exceed 5625 um2; ring ripple about 3 mV} 220 290 0 0 0.2 0.2 {}
C {iopin.sym} 50 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 50 -520 0 0 {name=p2 lab=VSS}
C {opin.sym} 50 -480 0 0 {name=p3 lab=VDIV}
