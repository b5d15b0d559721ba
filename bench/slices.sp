Haulshield slice array: attenuation of the load current at 20 MHz, with its biases and the V_AES capacitor
.param vdd=1.2 vref=0.74 vaes=0.74

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/hs_bias_top.spice
.include ../build/xschem/hs_bias_casc.spice
.include ../build/xschem/hs_vaes_cap.spice
.include ../spice/hs_slices.spice

* supply through the package
Vsup sup 0 {vdd}
Rsup sup vdd_l 0.5
Lsup vdd_l vdd 0.5n

* PD low: PDB high from a kit inverter
Vpd pd_s 0 0
Rpd pd_s pd 1k
XPDB pdb pd vdd 0 sg13g2_inv_1

* every slice enabled through kit inverters, as at the controller's edge
Ven en_s 0 0
Ren en_s en_n 1k
XE0 en0 en_n vdd 0 sg13g2_inv_1
XE1 en1 en_n vdd 0 sg13g2_inv_1
XE2 en2 en_n vdd 0 sg13g2_inv_1
XE3 en3 en_n vdd 0 sg13g2_inv_1
XE4 en4 en_n vdd 0 sg13g2_inv_1
XE5 en5 en_n vdd 0 sg13g2_inv_1
XE6 en6 en_n vdd 0 sg13g2_inv_1
XE7 en7 en_n vdd 0 sg13g2_inv_1
XE8 en8 en_n vdd 0 sg13g2_inv_1
XE9 en9 en_n vdd 0 sg13g2_inv_1
XE10 en10 en_n vdd 0 sg13g2_inv_1
XE11 en11 en_n vdd 0 sg13g2_inv_1
XE12 en12 en_n vdd 0 sg13g2_inv_1
XE13 en13 en_n vdd 0 sg13g2_inv_1
XE14 en14 en_n vdd 0 sg13g2_inv_1
XE15 en15 en_n vdd 0 sg13g2_inv_1
XE16 en16 en_n vdd 0 sg13g2_inv_1
XE17 en17 en_n vdd 0 sg13g2_inv_1
XE18 en18 en_n vdd 0 sg13g2_inv_1
XE19 en19 en_n vdd 0 sg13g2_inv_1
XE20 en20 en_n vdd 0 sg13g2_inv_1
XE21 en21 en_n vdd 0 sg13g2_inv_1
XE22 en22 en_n vdd 0 sg13g2_inv_1
XE23 en23 en_n vdd 0 sg13g2_inv_1
XE24 en24 en_n vdd 0 sg13g2_inv_1
XE25 en25 en_n vdd 0 sg13g2_inv_1
XE26 en26 en_n vdd 0 sg13g2_inv_1
XE27 en27 en_n vdd 0 sg13g2_inv_1
XE28 en28 en_n vdd 0 sg13g2_inv_1
XE29 en29 en_n vdd 0 sg13g2_inv_1
XE30 en30 en_n vdd 0 sg13g2_inv_1
XE31 en31 en_n vdd 0 sg13g2_inv_1
XE32 en32 en_n vdd 0 sg13g2_inv_1

* gate biases
Xbias_top vdd 0 pdb vbp hs_bias_top
Xbias_casc vdd 0 pdb vbc hs_bias_casc

* slice array and V_AES capacitor
Xslices vdd 0 vbp vbc pdb vaes
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ hs_slices
Xcap vaes 0 hs_vaes_cap

* V_AES held at {vaes} in DC only: 1 mH is about 126 kohm at 20 MHz, against 27 ohm of the capacitor
Vhold hold 0 {vaes}
Lhold hold vaes 1m

* the accelerator's 20 MHz current, drawn from V_AES
Iload vaes 0 dc 0 ac 1

.control
set num_threads=1
op
let islices_ua = 1e6*i(vhold)
let islice_ua = islices_ua/32.5
let ipin_dc_ua = -1e6*i(vsup)
let vaes_v = v(vaes)
echo "vaes_v = $&vaes_v"
echo "islices_ua = $&islices_ua"
echo "islice_ua = $&islice_ua"
echo "ipin_dc_ua = $&ipin_dc_ua"

ac lin 1 20meg 20meg
let ipin = mag(i(vsup))
let atten_db = -20*log10(ipin)
echo "atten_db = $&atten_db"
rusage time
.endc
.end
