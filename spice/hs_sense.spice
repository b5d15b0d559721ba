* hs_sense: bleed ring and bank, reference and divider replicas, divider

.include ../build/xschem/hs_ring.spice
.include ../build/xschem/hs_divider.spice

.subckt hs_sense VDDA VSS VAES VREF RUN OUT_BLEED OUTB_BLEED OUT_REF OUTB_REF OUT_DIV OUTB_DIV

* counted rings
* one instance each, so that every ring draws its own mismatch
Xbleed VAES VSS RUN OUT_BLEED OUTB_BLEED hs_ring
Xref VREF VSS RUN OUT_REF OUTB_REF hs_ring
Xdivring VDIV VSS RUN OUT_DIV OUTB_DIV hs_ring

* bleed bank
* m=40: 58 uA at ss_cold, the most that the slices can spare there; 0.36 mS at ff_hot
Xbank VAES VSS RUN bank_out bank_outb hs_ring m=40

* divider and replica decoupling
Xdivider VDDA VSS VDIV hs_divider
* 9.6 pF: same as the divider's, so the two replica rails ripple alike
Xref_decap VREF VSS cap_cmim w=80e-6 l=80e-6 m=1

.ends
