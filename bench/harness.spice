* Haulshield harness: the macro with its controller in d_cosim, the bench load and the bench sources.
* A deck sets vsup_start, vsup_end, t_ramp, t_ramp_end (supply), t_pd (PD falling), settle and
* settle_code, then includes this file.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/hs_core.spice
.include hs_load.spice
.include ../tests/cases/load_words.spice

* supply through the package
Vsup vsup 0 PWL(0 {vsup_start} {t_ramp} {vsup_start} {t_ramp_end} {vsup_end})
Rsup vsup vdd_l 0.5
Lsup vdd_l vdd 0.5n

* reference through 1 kohm
Vref vref_s 0 {vref}
Rref vref_s vref 1k

* power-down, reset and clock
Vpd pd_s 0 PWL(0 {vsup_start} {t_pd} {vsup_start} {t_pd+2n} 0)
Rpd pd_s pd 100
Vrst rst_s 0 PWL(0 0 50n 0 52n {vsup_start})
Rrst rst_s rst_n 100
* CLK's first rising edge comes at t_clk; its phase against PD and the load is arbitrary in use.
.param t_clk=0
Vclk clk_s 0 PULSE(0 {vsup_start} {t_clk} 1n 1n 30.25n 62.5n)
Rclk clk_s clk 100

* macro, slice supply through its own ammeter
Vmslices vdd vdds 0
Xcore vdd vdds 0 vaes vref pd vdda pdb sleep ck_bleed ck_ref ck_div
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17 en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29 en_n30 en_n31 en_n32 hs_core

* accelerator stand-in
Vmload vaes vaes_load 0
Xload vaes_load 0 ckl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load
Xwords 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hs_load_words
Vckl ckl_free 0 PULSE(0.74 0 10n 1n 1n 24n 50n)
Rckl ckl_s ckl 50

* The clock bank runs from t_load_on, stops at t_load_stop and runs again from t_load_restart,
* each a time where the clock is high (45 ns into a 50 ns period). A deck that moves them sets
* them after including this file.
.param t_load_on=0 t_load_stop=1 t_load_restart=1
Bckl ckl_s 0 V=(time >= t_load_on && (time < t_load_stop || time >= t_load_restart)) ? v(ckl_free) : 0.74

* settled start: the code, as seven levels for the controller's input bridge
Vsettle settle 0 {settle*vsup_start}
Vsc0 sc0 0 {vsup_start*(settle_code-2*floor(settle_code/2))}
Vsc1 sc1 0 {vsup_start*(floor(settle_code/2)-2*floor(settle_code/4))}
Vsc2 sc2 0 {vsup_start*(floor(settle_code/4)-2*floor(settle_code/8))}
Vsc3 sc3 0 {vsup_start*(floor(settle_code/8)-2*floor(settle_code/16))}
Vsc4 sc4 0 {vsup_start*(floor(settle_code/16)-2*floor(settle_code/32))}
Vsc5 sc5 0 {vsup_start*(floor(settle_code/32)-2*floor(settle_code/64))}
Vsc6 sc6 0 {vsup_start*floor(settle_code/64)}

* controller
.model hs_to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model hs_to_analog dac_bridge(out_low=0 out_high={vsup_start} out_undef={vsup_start/2} t_rise=100p t_fall=100p)
.model hs_controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/hs_ctrl_cosim.vvp"]
Ain [clk rst_n sleep ck_bleed ck_ref ck_div settle sc0 sc1 sc2 sc3 sc4 sc5 sc6] [din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13] hs_to_digital
* d_cosim takes each vector most significant bit first
Actrl [din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] [dout71 dout70 dout69 dout68 dout67 dout66 dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55 dout54 dout53 dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] hs_controller
Aen [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31 dout32] [en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17 en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29 en_n30 en_n31 en_n32] hs_to_analog
Aflags [dout33 dout41 dout34 dout35 dout36 dout37 dout38 dout39 dout40] [ready alarm code0 code1 code2 code3 code4 code5 code6] hs_to_analog

* observation: levels scaled to 0..1, and the 20 MHz products of the load and pin currents
Bready nready 0 V=v(ready)/{vsup_start}
Balarm nalarm 0 V=v(alarm)/{vsup_start}
Bcode ncode 0 V=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6))/{vsup_start}
Bload_c nlc 0 V=i(Vmload)*cos(2*pi*20e6*time)
Bload_s nls 0 V=i(Vmload)*sin(2*pi*20e6*time)
Bpin_c npc 0 V=i(Vsup)*cos(2*pi*20e6*time)
Bpin_s nps 0 V=i(Vsup)*sin(2*pi*20e6*time)
