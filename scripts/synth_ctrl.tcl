# Maps hs_ctrl and hs_alarm to sg13g2 standard cells, typical 1.20 V, and the
# controller's ring and CLK parts on their own for the overhead bench.
# Run from the project root: yosys -c scripts/synth_ctrl.tcl
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
if {[info exists ::env(CTRL_BUILD)]} { set out $::env(CTRL_BUILD) }
file mkdir $out

foreach top {hs_ctrl hs_alarm hs_ctrl_ring hs_ctrl_window} {
    design -reset
    read_liberty -lib $liberty
    read_slang -D SYNTHESIS rtl/hs_ctrl.sv rtl/hs_alarm.sv --top $top
    hierarchy -check -top $top
    synth -flatten -top $top
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean -purge

    # Constants from tie cells. A copy with vector ports, renamed, is kept
    # for gate-level simulation beside the RTL.
    setundef -zero
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    yosys rename $top ${top}_gates
    write_verilog -noattr $out/${top}_gates.v
    yosys rename ${top}_gates $top

    # Bracket-free port bits, and a buffer wherever one net would carry two
    # names
    splitnets -ports -format _
    insbuf -buf sg13g2_buf_1 A X
    opt_clean -purge

    tee -o $out/${top}_stat.txt stat -liberty $liberty
    write_verilog -noattr -noexpr $out/${top}_syn.v
}
