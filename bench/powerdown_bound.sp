Haulshield powerdown, header bound: VDD current in power-down with the VDDA domain held at 0 V
* VDDA is held at 0 V in place of the controller, so the header leaks at its full drain voltage and
* every current of the VDDA domain (controller, level shifters, rings) is bounded by what it passes.
* The always-on alarm flop and reset release are the synthesized kit cells on VDD, as in the powerdown
* bench. The accelerator's clock and CLK keep running, as they may in a chip.

.param vdd=1.2 vref=0.74
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/hs_core.spice
.include ../build/ctrl/hs_alarm.spice
.include hs_load.spice
.include ../tests/cases/load_words.spice

* supply, reference, PD held high, reset released
* VDD and PD ramp up together, as in the powerdown bench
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

* macro and alarm flop, the controller's outputs at 0 V as an unpowered domain leaves them
Xcore vdd vdd 0 vaes vref pd vdda pdb sleep ck_bleed ck_ref ck_div
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hs_core
Vdda_hold vdda 0 0
Valarm_set alarm_set 0 0
Xalarm vdd 0 alarm_set sleep rst_n clk alarm ctrl_rst_n hs_alarm

* accelerator stand-in
Xload vaes 0 ckl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load
Xwords 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load_words
Vckl ckl_s 0 PULSE(0.74 0 10n 1n 1n 24n 50n)
Rckl ckl_s ckl 50

.control
set num_threads=1
save i(Vsup) i(Vdda_hold) v(vaes)
* The supply current is leakage plus what CLK and the load's clock cost at the always-on inputs,
* so two CLK cycles after the start do. steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 0.4u 0 0.5n
meas tran isup avg i(Vsup) from=0.275u to=0.4u
let ipd_ua = -isup*1e6
meas tran ivdda avg i(Vdda_hold) from=0.275u to=0.4u
let iheader_ua = ivdda*1e6
meas tran vaes_pd avg v(vaes) from=0.275u to=0.4u
print ipd_ua iheader_ua vaes_pd
rusage totiter
rusage time
.endc
.end
