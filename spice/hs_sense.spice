* hs_sense: bleed ring and bank, reference and divider replicas, divider

* The drawn core is matched against this netlist, so hs_ring comes without its estimated wire loads
* (layout/hs_sense.mk); the extracted capacitance takes their place.
.include ../build/layout/hs_ring.spice
.include ../build/xschem/hs_divider.spice

.subckt hs_sense VDDA VSS VAES VREF RUN OUT_BLEED OUTB_BLEED OUT_REF OUTB_REF OUT_DIV OUTB_DIV

* counted rings
* Each is its own instance, so that every ring draws its own mismatch.
Xbleed VAES VSS RUN OUT_BLEED OUTB_BLEED hs_ring
Xref VREF VSS RUN OUT_REF OUTB_REF hs_ring
Xdivring VDIV VSS RUN OUT_DIV OUTB_DIV hs_ring

* bleed bank
* 40 rings' worth draws 58 uA at ss_cold, about what the slices can spare there. It gives only
* 0.35 mS at ff_hot, since the bank current rises just 0.36 % per mV there.
Xbank VAES VSS RUN bank_out bank_outb hs_bank

* divider and replica decoupling
Xdivider VDDA VSS VDIV hs_divider
* 9.7 pF: same as the divider's, so the two replica rails ripple alike; four units, since one MIM
* may not exceed 5625 um2
Xref_decap VREF VSS cap_cmim w=40e-6 l=40e-6 m=4

.ends

* The bank is hs_ring's own devices, each with m=40, and must follow hs_ring's sizes. Inside this
* subcircuit ngspice hands m=40 on an hs_ring instance to the ring as a parameter that it does not
* declare, and stops.
.subckt hs_bank VR VSS EN OUT OUTB
XM1 nand OUT VR VR sg13_lv_pmos w=0.53u l=1.68u ng=1 m=40
XM2 nand EN VR VR sg13_lv_pmos w=0.15u l=0.13u ng=1 m=40
XM3 nand OUT stack VSS sg13_lv_nmos w=0.265u l=1.68u ng=1 m=40
XM4 stack EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=40
XM5 OUTB nand VR VR sg13_lv_pmos w=0.53u l=1.68u ng=1 m=40
XM6 OUTB nand VSS VSS sg13_lv_nmos w=0.265u l=1.68u ng=1 m=40
XM7 OUT OUTB VR VR sg13_lv_pmos w=0.53u l=1.68u ng=1 m=40
XM8 OUT OUTB VSS VSS sg13_lv_nmos w=0.265u l=1.68u ng=1 m=40
.ends hs_bank
