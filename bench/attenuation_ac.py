#!/usr/bin/env python3
"""Attenuation against frequency of the extracted slice array and of the fitted model, for the datasheet."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402

CODE = 65
VAES = 0.74
# from 2 MHz, well above the DC hold's resonance with the capacitor (1 mH and 300 pF, 290 kHz)
SWEEP = "ac dec 20 2meg 500meg"


def extracted_deck(vdd):
    """The drawn array with its bias generators and the V_AES capacitor, every slice on."""
    enables = model.code_sources(CODE // 2, CODE % 2, "vdd")
    return f"""{model.circuit_header("Haulshield attenuation against frequency: extracted slice array")}
.param vsupply={vdd}
{model.supply_network()}
Vpd pd_s 0 0
Rpd pd_s pd 1k
XPDB pdb pd vdd 0 sg13g2_inv_1
{enables}
Xbias_top vdd 0 pdb vbp hs_bias_top
Xbias_casc vdd 0 pdb vbc hs_bias_casc
Xslices vdd 0 vbp vbc pdb vaes {model.enables()} hs_slices
Xcap vaes 0 hs_vaes_cap
Vhold hold 0 {VAES}
Lhold hold vaes 1m
Iload vaes 0 dc 0 ac 1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
{SWEEP}
let atten_db = -20*log10(mag(i(vsup)))
wrdata ac_extracted.txt atten_db
.endc
.end
"""


def model_deck(parameters, vdd, vref):
    """The model with the same array, capacitor and hold, its bleed and shifter terms set to zero."""
    array_only = dict(parameters, bleed_current=0.0, ref_share=0.0, shifter_capacitance=0.0)
    return f"""Haulshield attenuation against frequency: model
.param vsupply={vdd} vref_set={vref}
{model.model_netlist(array_only, CODE, "Iload load 0 dc 0 ac 1", VAES)}
.control
pre_osdi {model.OSDI}
set num_threads=1
set wr_vecnames
set wr_singlescale
op
{SWEEP}
let atten_db = -20*log10(mag(i(vsup)))
wrdata ac_model.txt atten_db
.endc
.end
"""


def main():
    run, vdd, vref = model.environment()
    parameters = model.fit_parameters(run, vdd, vref)
    extracted = model.simulate(run, "ac_extracted", extracted_deck(vdd), ["ac_extracted.txt"])["ac_extracted.txt"]
    fitted = model.simulate(run, "ac_model", model_deck(parameters, vdd, vref), ["ac_model.txt"])["ac_model.txt"]
    with open(os.path.join(run, "attenuation_ac.txt"), "w") as handle:
        handle.write("frequency atten_extracted_db atten_model_db\n")
        for frequency, first, second in zip(extracted["frequency"], extracted["atten_db"], fitted["atten_db"]):
            handle.write(f"{frequency:.6e} {first:.4f} {second:.4f}\n")
    index = min(range(len(extracted["frequency"])), key=lambda k: abs(extracted["frequency"][k] - 20e6))
    print(f"atten_extracted_20mhz_db = {extracted['atten_db'][index]:.3f}")
    print(f"atten_model_20mhz_db = {fitted['atten_db'][index]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.BenchError as error:
        print(f"attenuation_ac: {error}", file=sys.stderr)
        sys.exit(1)
