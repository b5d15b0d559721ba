# Haulshield

Haulshield is a hard macro on IHP SG13G2 that feeds a crypto accelerator's rail V_AES from VDD
through 32 cascoded PMOS slices (and one half-weight slice) into 300 pF of MIM capacitance. It hides
the accelerator's data-dependent supply current from the VDD pin, by at least 34 dB at 20 MHz, and
raises ALARM when VDD is pulled so low that the slices lose saturation. The loop and the alarm both
work by counting three matched ring oscillators in 1 us windows: a bleed ring on V_AES, a reference
ring on the 0.74 V reference, and a divider ring on 0.745 VDD. The design is described in
[doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 VDD ──┬───────────────┬─────────────────┬──────────────────────────────────┐
       │ VDDS          │ hs_header (PD)  │                                  │
  hs_bias_top    ┌─────┴─────┐          VDDA ── hs_divider ── VDIV          │
  hs_bias_casc   │ hs_slices │ 32 + 1/2  │                     │            │
   VBP, VBC ────▶│  MT + MC  │           │      VREF ─[1k]     │            │
                 └─────┬─────┘           │         │           │            │
  accelerator ◀────────┼── hs_vaes_cap   │   hs_sense: bleed ring and bank (VAES),
                       └─────────────────┼──▶ reference ring (VREF), divider ring (VDIV)
                                         │         │ 3 ring outputs
                                         ├── hs_lshift x3 ── CK_BLEED, CK_REF, CK_DIV
                                         └── hs_ctrl (CLK 16 MHz) ──▶ EN[32:0], READY, CODE
                               always-on alarm flop on VDD ──▶ ALARM
```

## Results

Every locked row of the specification, with the run that made its figure. All figures come from
schematic netlists (nothing is drawn yet), simulated in ngspice 45 with the kit's models; the
controller runs as RTL in Icarus through d_cosim except in the powerdown bench, where it is the
synthesized kit-cell netlist on transistors. "sim" runs are `signoff sim signoff/haulshield.toml
BENCH` at the corner named, made while building this cut; the CI run is `signoff run
signoff/haulshield.toml`. Rows that are not met stand in [signoff/pending](signoff/pending) with the
reason.

@RESULTS@

`attenuation` asks for the extracted core. In a configuration of kind models the tool judges it on
whatever netlist the bench simulates, which is the schematic here, so its figure is the schematic's
and the extracted-layout row is listed under `attenuation_extracted` in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). CI
builds everything and then runs `signoff run` whole on each configuration in signoff/. Only a run
whose last line is SIGNOFF PASS is signed off. This first cut ends SIGNOFF OPEN: every row that
fails stands in signoff/pending, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, builds the controller for d_cosim, synthesizes it to kit cells as SPICE, and checks the bench load's words against their generator |
| `make sim` | runs the regulate bench at tt and prints its figures |
| `make check` | the test command: everything above, the controller's Icarus cases, then `signoff run` on each configuration |

`.ci/run` installs what the build uses and calls `make check`.

## Simulation cost

@COST@

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and xschemrc |
| spice/ | hs_slices, hs_sense and hs_core |
| rtl/ | hs_ctrl.sv and the always-on alarm flop |
| bench/ | ngspice decks, the harness that they share, hs_load and the d_cosim wrapper |
| verif/ | the controller's Icarus bench, reset test and list of known misses |
| scripts/ | controller synthesis, SPICE writer and test runner |
| signoff/ | configuration, copy of the locked limits, pending |
| doc/ | datasheet, design review, failure notes |
| tests/ | cases/ (bench load words and their generator), fixtures/, faults/ |
