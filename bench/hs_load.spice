* hs_load: bench stand-in for the accelerator, an inverter bank on VAES clocked at 20 MHz
.subckt hs_load VAES VSS CK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15

* clock bank, four fifths of the charge
XMcp ckout CK VAES VAES sg13_lv_pmos w=48u l=0.13u ng=24   $ charges 12 pF within about 3 ns at 0.74 V
XMcn ckout CK VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XCck ckout VSS cap_cmim w=67u l=67u m=2                     $ 13.5 pF, with the bank's drain charge 10 pC a cycle

* data inverters, one per bit of the word
XMdp0 d0out D0 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1    $ a set bit draws 1/16 of an all-ones word's data charge
XMdn0 d0out D0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd0 d0out VSS cap_cmim w=16u l=16u                         $ 0.38 pF
XMdp1 d1out D1 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn1 d1out D1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd1 d1out VSS cap_cmim w=16u l=16u
XMdp2 d2out D2 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn2 d2out D2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd2 d2out VSS cap_cmim w=16u l=16u
XMdp3 d3out D3 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn3 d3out D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd3 d3out VSS cap_cmim w=16u l=16u
XMdp4 d4out D4 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn4 d4out D4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd4 d4out VSS cap_cmim w=16u l=16u
XMdp5 d5out D5 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn5 d5out D5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd5 d5out VSS cap_cmim w=16u l=16u
XMdp6 d6out D6 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn6 d6out D6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd6 d6out VSS cap_cmim w=16u l=16u
XMdp7 d7out D7 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn7 d7out D7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd7 d7out VSS cap_cmim w=16u l=16u
XMdp8 d8out D8 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn8 d8out D8 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd8 d8out VSS cap_cmim w=16u l=16u
XMdp9 d9out D9 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn9 d9out D9 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd9 d9out VSS cap_cmim w=16u l=16u
XMdp10 d10out D10 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn10 d10out D10 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd10 d10out VSS cap_cmim w=16u l=16u
XMdp11 d11out D11 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn11 d11out D11 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd11 d11out VSS cap_cmim w=16u l=16u
XMdp12 d12out D12 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn12 d12out D12 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd12 d12out VSS cap_cmim w=16u l=16u
XMdp13 d13out D13 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn13 d13out D13 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd13 d13out VSS cap_cmim w=16u l=16u
XMdp14 d14out D14 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn14 d14out D14 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd14 d14out VSS cap_cmim w=16u l=16u
XMdp15 d15out D15 VAES VAES sg13_lv_pmos w=2u l=0.13u ng=1
XMdn15 d15out D15 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCd15 d15out VSS cap_cmim w=16u l=16u
.ends hs_load
