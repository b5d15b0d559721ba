* hs_slices: 32 unit slices and the half-weight slice on VAES

.include ../build/xschem/hs_slice.spice
.include ../build/xschem/hs_slice_half.spice

.subckt hs_slices VDD VSS VBP VBC PDB VAES
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10
+ EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21
+ EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32

* unit slices, one instance each so that each draws its own mismatch
X0 VDD VSS VBP VBC EN0 PDB VAES hs_slice
X1 VDD VSS VBP VBC EN1 PDB VAES hs_slice
X2 VDD VSS VBP VBC EN2 PDB VAES hs_slice
X3 VDD VSS VBP VBC EN3 PDB VAES hs_slice
X4 VDD VSS VBP VBC EN4 PDB VAES hs_slice
X5 VDD VSS VBP VBC EN5 PDB VAES hs_slice
X6 VDD VSS VBP VBC EN6 PDB VAES hs_slice
X7 VDD VSS VBP VBC EN7 PDB VAES hs_slice
X8 VDD VSS VBP VBC EN8 PDB VAES hs_slice
X9 VDD VSS VBP VBC EN9 PDB VAES hs_slice
X10 VDD VSS VBP VBC EN10 PDB VAES hs_slice
X11 VDD VSS VBP VBC EN11 PDB VAES hs_slice
X12 VDD VSS VBP VBC EN12 PDB VAES hs_slice
X13 VDD VSS VBP VBC EN13 PDB VAES hs_slice
X14 VDD VSS VBP VBC EN14 PDB VAES hs_slice
X15 VDD VSS VBP VBC EN15 PDB VAES hs_slice
X16 VDD VSS VBP VBC EN16 PDB VAES hs_slice
X17 VDD VSS VBP VBC EN17 PDB VAES hs_slice
X18 VDD VSS VBP VBC EN18 PDB VAES hs_slice
X19 VDD VSS VBP VBC EN19 PDB VAES hs_slice
X20 VDD VSS VBP VBC EN20 PDB VAES hs_slice
X21 VDD VSS VBP VBC EN21 PDB VAES hs_slice
X22 VDD VSS VBP VBC EN22 PDB VAES hs_slice
X23 VDD VSS VBP VBC EN23 PDB VAES hs_slice
X24 VDD VSS VBP VBC EN24 PDB VAES hs_slice
X25 VDD VSS VBP VBC EN25 PDB VAES hs_slice
X26 VDD VSS VBP VBC EN26 PDB VAES hs_slice
X27 VDD VSS VBP VBC EN27 PDB VAES hs_slice
X28 VDD VSS VBP VBC EN28 PDB VAES hs_slice
X29 VDD VSS VBP VBC EN29 PDB VAES hs_slice
X30 VDD VSS VBP VBC EN30 PDB VAES hs_slice
X31 VDD VSS VBP VBC EN31 PDB VAES hs_slice

* half weight, moved only by tracking
X32 VDD VSS VBP VBC EN32 PDB VAES hs_slice_half
.ends hs_slices
