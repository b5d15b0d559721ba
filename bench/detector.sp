Haulshield detector: the three counted rings, divider, level shifters and controller, VAES held
* The controller starts settled (cosim wrapper deposit); the slices are left out because VAES is
* held by the bench. Windows end at 1.125 us + k us.

.param vdd=1.2 vref=0.74 vaes=0.80
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/hs_header.spice
.include ../build/xschem/hs_lshift.spice
.include ../spice/hs_sense.spice

* supply, V_AES and reference, each through its source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vvaes vaes_s 0 {vaes}
Rvaes vaes_s vaes 2
Vref vref_s 0 {vref}
Rref vref_s vref 1k

* power-down edge and header, PD low throughout
Vpd pd_s 0 0
Rpd pd_s pd 100
XPDB pdb pd vdd 0 sg13g2_inv_1
XPDH pdh pd vdd 0 sg13g2_buf_1
Xheader vdd pdh vdda hs_header

* rings, level shifters and the controller's clock inputs
Xsense vdda 0 vaes vref pdb out_bleed outb_bleed out_ref outb_ref out_div outb_div hs_sense
Xls_bleed vdda 0 out_bleed outb_bleed ls_bleed hs_lshift
Xls_ref vdda 0 out_ref outb_ref ls_ref hs_lshift
Xls_div vdda 0 out_div outb_div ls_div hs_lshift
XCK_BLEED ck_bleed ls_bleed vdda 0 sg13g2_buf_1
XCK_REF ck_ref ls_ref vdda 0 sg13g2_buf_1
XCK_DIV ck_div ls_div vdda 0 sg13g2_buf_1
.ic v(out_bleed)=0 v(out_ref)=0 v(out_div)=0

* reset and clock
Vrst rst_s 0 PWL(0 0 50n 0 52n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk clk_s clk 100
Vsettle settle 0 {vdd}

* controller, settled at code 32 (the slices are not simulated)
.model hs_to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model hs_to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
.model hs_controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/hs_ctrl_cosim.vvp"]
Ain [clk rst_n pd ck_bleed ck_ref ck_div settle 0 0 0 0 0 settle 0] [din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13] hs_to_digital
* d_cosim takes each vector most significant bit first
Actrl [din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] [dout71 dout70 dout69 dout68 dout67 dout66 dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55 dout54 dout53 dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] hs_controller
Aflags [dout41 dout42 dout43 dout44 dout45 dout46 dout47 dout48 dout49 dout50 dout51 dout52 dout53 dout54 dout55 dout56 dout57 dout58 dout59 dout60 dout61 dout62 dout63 dout64 dout65 dout66 dout67 dout68 dout69 dout70 dout71] [alarm nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nr0 nr1 nr2 nr3 nr4 nr5 nr6 nr7 nr8 nr9 nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 nd8 nd9] hs_to_analog
Bnb n_b 0 V=1*v(nb0)+2*v(nb1)+4*v(nb2)+8*v(nb3)+16*v(nb4)+32*v(nb5)+64*v(nb6)+128*v(nb7)+256*v(nb8)+512*v(nb9)
Bnr n_r 0 V=1*v(nr0)+2*v(nr1)+4*v(nr2)+8*v(nr3)+16*v(nr4)+32*v(nr5)+64*v(nr6)+128*v(nr7)+256*v(nr8)+512*v(nr9)
Bnd n_d 0 V=1*v(nd0)+2*v(nd1)+4*v(nd2)+8*v(nd3)+16*v(nd4)+32*v(nd5)+64*v(nd6)+128*v(nd7)+256*v(nd8)+512*v(nd9)

.control
set num_threads=1
* XSPICE bridges would force trtol to 1 (see doc/xtrtol.rst)
set xtrtol=7
save v(alarm) v(n_b) v(n_r) v(n_d) v(out_bleed) v(out_ref) v(out_div)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 2.2u 0 0.5n
meas tran alarm_max max v(alarm) from=60n to=2.2u
let alarm = alarm_max gt 0.5
* counts of window 1, read after its end at 2.125 us; by then both two-window filters have had
* their two reads
meas tran n_b find v(n_b) at=2.15u
meas tran n_r find v(n_r) at=2.15u
meas tran n_d find v(n_d) at=2.15u
* ring frequencies timed over 30 periods in window 1, which show mismatch where the counts agree;
* a stopped ring (VREF lost) leaves its measures failed and reads as 30 Hz
let tr0 = 0
let tr1 = 1
meas tran tb0 when v(out_bleed)=0.37 rise=1 from=1.2u
meas tran tb1 when v(out_bleed)=0.37 rise=31 from=1.2u
meas tran tr0 when v(out_ref)=0.37 rise=1 from=1.2u
meas tran tr1 when v(out_ref)=0.37 rise=31 from=1.2u
meas tran td0 when v(out_div)=0.37 rise=1 from=1.2u
meas tran td1 when v(out_div)=0.37 rise=31 from=1.2u
let f_bleed_mhz = 30/(tb1-tb0)/1e6
let f_ref_mhz = 30/(tr1-tr0)/1e6
let f_div_mhz = 30/(td1-td0)/1e6
print alarm n_b n_r n_d f_bleed_mhz f_ref_mhz f_div_mhz
rusage totiter
rusage time
.endc
.end
