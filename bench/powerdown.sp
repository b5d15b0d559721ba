Haulshield powerdown: VDD current of the whole macro in power-down
* The controller is the synthesized kit-cell netlist behind the header, and its always-on part
* (alarm flop and reset release) the synthesized one on VDD, so that their leakage is counted.
* The accelerator's clock and CLK keep running, as they may in a chip.

.param vdd=1.2 vref=0.74
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/hs_core.spice
.include ../build/ctrl/hs_ctrl.spice
.include ../build/ctrl/hs_alarm.spice
.include hs_load.spice
.include ../tests/cases/load_words.spice

* supply, reference, PD held high, reset released
* VDD and PD ramp up together, because the operating point of the controller with VDDA floating
* did not converge within half an hour. VDDA then starts from 0 V, where the header leaks the most,
* so the figure reads high rather than low.
Vsup vsup 0 PWL(0 0 20n {vdd})
Rsup vsup vdd 0.5
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vpd pd_s 0 PWL(0 0 20n {vdd})
Rpd pd_s pd 100
Vrst rst_s 0 PWL(0 0 50n 0 52n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk clk_s clk 100

* macro, controller and alarm flop
Xcore vdd vdd 0 vaes vref pd vdda pdb sleep ck_bleed ck_ref ck_div
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17 en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29 en_n30 en_n31 en_n32 hs_core
Xctrl vdda 0 clk ctrl_rst_n ck_bleed ck_ref ck_div en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17 en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29 en_n30 en_n31 en_n32 ready nc_code0 nc_code1 nc_code2 nc_code3 nc_code4 nc_code5 nc_code6 alarm_set nc_n0 nc_n1 nc_n2 nc_n3 nc_n4 nc_n5 nc_n6 nc_n7 nc_n8 nc_n9 nc_n10 nc_n11 nc_n12 nc_n13 nc_n14 nc_n15 nc_n16 nc_n17 nc_n18 nc_n19 nc_n20 nc_n21 nc_n22 nc_n23 nc_n24 nc_n25 nc_n26 nc_n27 nc_n28 nc_n29 hs_ctrl
Xalarm vdd 0 alarm_set sleep rst_n clk alarm ctrl_rst_n hs_alarm

* accelerator stand-in
Xload vaes 0 ckl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load
Xwords 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load_words
Vckl ckl_s 0 PULSE(0.74 0 10n 1n 1n 24n 50n)
Rckl ckl_s ckl 50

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
