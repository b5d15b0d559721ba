# Cuts hs_ctrl's gate netlist down to the cells that drive alarm_set and their
# reset network, for the power-up bench.
# Run from the project root after synth_ctrl.tcl: yosys -c scripts/alarm_cone.tcl
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
if {[info exists ::env(CTRL_BUILD)]} { set out $::env(CTRL_BUILD) }

read_liberty -lib $liberty
read_verilog $out/hs_ctrl_syn.v
hierarchy -top hs_ctrl

# Back from alarm_set through every cell, but into the flops by their reset
# pins only. A cone of more than a few cells means that the walk got into the
# counters through some other sequential cell.
select -set cone o:alarm_set {%ci*:-sg13g2_dfrbpq_1[CLK,D]}
select -assert-max 40 @cone
delete @cone %n

# The cut clock and data pins are tied low. With no fault and no clock edge
# each flop then keeps whatever state it powered up in until reset.
setundef -undriven -zero
opt_clean -purge
hilomap -singleton -locell sg13g2_tielo L_LO
opt_clean -purge

yosys rename hs_ctrl hs_ctrl_alarm
tee -o $out/hs_ctrl_alarm_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/hs_ctrl_alarm_syn.v
