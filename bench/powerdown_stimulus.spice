* Power-down stimulus shared by the powerdown decks: supplies, reset, clocks, the always-on alarm
* flop and the bench load. Each deck adds the core and what stands on VDDA.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/hs_core.spice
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

* always-on alarm flop and reset release
Xalarm vdd 0 alarm_set sleep rst_n clk alarm ctrl_rst_n hs_alarm

* accelerator stand-in, its clock still running
Xload vaes 0 ckl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load
Xwords 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load_words
Vckl ckl_s 0 PULSE(0.74 0 10n 1n 1n 24n 50n)
Rckl ckl_s ckl 50
