Haulshield powerup: the alarm path on transistors waking from power-down
* The header and divider are schematics and the rest kit cells: hs_alarm on VDD, and of hs_ctrl on
* VDDA only the cells that drive alarm_set and their reset network (build/ctrl/hs_ctrl_alarm.spice).
* Those flops start 50 mV towards a one, because ngspice would power them up the same way every
* run, while in silicon any of them may come up requesting an alarm. PD falls at 150 ns, since at
* ff_hot that lead leaks away within about 300 ns of power-down.

.param vdd=1.2
* The header's inrush through 0.5 ohm stops the run at reltol 1e-3 (timestep too small).
.option reltol=1e-4
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/hs_header.spice
.include ../build/xschem/hs_divider.spice
.include ../build/ctrl/hs_alarm.spice
.include ../build/ctrl/hs_ctrl_alarm.spice

* supply, power-down, reset and clock
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vpd pd_s 0 PWL(0 {vdd} 150n {vdd} 152n 0)
Rpd pd_s pd 100
Vrst rst_s 0 PWL(0 0 50n 0 52n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk clk_s clk 100

* header and power-good as in hs_core, the always-on part through its own ammeter
XPDH pdh pd vdd 0 sg13g2_buf_1
Xheader vdd pdh vdda hs_header
Vmon vdd vdd_on 0
XSLEEP sleep pd vdda vdd_on 0 sg13g2_nand2b_1
Xalarm vdd_on 0 alarm_set sleep rst_n clk alarm ctrl_rst_n hs_alarm

* VDDA: the alarm_set cone and the divider, with the rest of hs_ctrl as its small-signal supply
* capacitance (8.0 pF at tt, from an ac run in reset of the controller before its ring-rate rework,
* which had a fifth more transistors than it has now) and the EN inverters, level shifters and
* clock buffers of hs_core as 0.3 pF more
Xcone vdda 0 ctrl_rst_n alarm_set hs_ctrl_alarm
Xdivider vdda 0 vdiv hs_divider
Xload vdda 0 cparasitic C=8.3p

* observation: levels as fractions of VDD
Bvdda nvdda 0 V=v(vdda)/{vdd}
Bsleep nsleep 0 V=v(sleep)/{vdd}
Brelease nrelease 0 V=v(ctrl_rst_n)/{vdd}
Bset nset 0 V=v(alarm_set)/{vdd}
Balarm nalarm 0 V=v(alarm)/{vdd}

.control
set num_threads=1
save v(nvdda) v(nsleep) v(nrelease) v(nset) v(nalarm) i(Vmon)
tran 0.2n 500n

* always-on current in power-down, over one CLK cycle after reset is released
meas tran ion avg i(Vmon) from=62.5n to=125n
let ion_pd_na = ion*1e9

* after PD falls: VDDA up, sleep low, and the controller's reset released
meas tran t_vdda when v(nvdda)=0.9 rise=1
meas tran t_sleep when v(nsleep)=0.5 fall=1
meas tran t_release when v(nrelease)=0.5 rise=1
let vdda_up_ns = (t_vdda - 150n)*1e9
let sleep_ns = (t_sleep - 150n)*1e9
let release_ns = (t_release - 150n)*1e9

* the alarm path: alarm_set after PD falls, ALARM over the whole run
meas tran alarm_set_max max v(nset) from=150n to=500n
meas tran alarm max v(nalarm) from=0 to=500n
let alarm_pulses = (alarm_set_max gt 0.5) + (alarm gt 0.5) gt 0

print alarm_pulses alarm_set_max alarm vdda_up_ns sleep_ns release_ns ion_pd_na
rusage totiter
rusage time
.endc
.end
