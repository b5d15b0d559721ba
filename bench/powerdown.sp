Haulshield powerdown with the controller: VDD current of the whole macro in power-down
* The controller is the synthesized kit-cell netlist behind the header, and its always-on part
* (alarm flop and reset release) the synthesized one on VDD, so that their leakage is counted.

.param vdd=1.2 vref=0.74
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/ctrl/hs_ctrl.spice
.include powerdown_stimulus.spice

* macro and controller
Xcore vdd vdd 0 vaes vref pd vdda pdb sleep ck_bleed ck_ref ck_div
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17 en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29 en_n30 en_n31 en_n32 hs_core
Xctrl vdda 0 clk ctrl_rst_n ck_bleed ck_ref ck_div en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17 en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29 en_n30 en_n31 en_n32 ready nc_code0 nc_code1 nc_code2 nc_code3 nc_code4 nc_code5 nc_code6 alarm_set nc_n0 nc_n1 nc_n2 nc_n3 nc_n4 nc_n5 nc_n6 nc_n7 nc_n8 nc_n9 nc_n10 nc_n11 nc_n12 nc_n13 nc_n14 nc_n15 nc_n16 nc_n17 nc_n18 nc_n19 nc_n20 nc_n21 nc_n22 nc_n23 nc_n24 nc_n25 nc_n26 nc_n27 nc_n28 nc_n29 hs_ctrl

.control
set num_threads=1
save i(Vsup) v(vdda) v(vaes)
* The supply current is leakage plus what CLK and the load's clock cost at the always-on inputs,
* so two CLK cycles after the start do. Each timepoint of the 11,040 transistors costs about 0.3 s.
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 0.4u 0 0.5n
meas tran isup avg i(Vsup) from=0.275u to=0.4u
let ipd_ua = -isup*1e6
meas tran vdda_pd avg v(vdda) from=0.275u to=0.4u
meas tran vaes_pd avg v(vaes) from=0.275u to=0.4u
print ipd_ua vdda_pd vaes_pd
rusage totiter
rusage time
.endc
.end
