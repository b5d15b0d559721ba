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

Every locked row of the specification and the project's own rows, with the run that made each
figure. "CI run" is `signoff run` of each configuration within `.ci/run` on a clean clone of this
cut (see the cost section); the figure is the worst over the row's corners and samples. The slice
array is drawn and every whole-macro bench simulates its extracted netlist (capacitance only, one
device a transistor); the sensing core is drawn and signed off alone in signoff/hs_sense.toml, but
the whole-macro benches still simulate its schematic (signoff/pending, `sense_in_macro`). Every
other block is a schematic. The controller runs as RTL in Icarus through d_cosim, except in the
powerdown and powerup benches, where it is kit cells on transistors. Rows that are not met stand in
[signoff/pending](signoff/pending) with the reason.

@@RESULTS@@

`attenuation` asks for the extracted core. In a configuration of kind models the tool judges it on
whatever netlists the bench simulates, which here are the extracted slice array with the sensing
core's schematic, so `attenuation_extracted` stays in signoff/pending until the drawn sensing core
runs in the whole-macro benches.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). CI
builds everything and then runs `signoff run` whole on each configuration in signoff/:
haulshield.toml (kind models: every locked row and the project's own rows, on the whole macro),
hs_slices.toml and hs_sense.toml (kind analog: DRC, LVS, extraction and the one locked row of each
drawn block). Only a run whose last line is SIGNOFF PASS is signed off. The drawn blocks end
SIGNOFF PASS; the project configuration ends SIGNOFF OPEN, with every row that fails standing in
signoff/pending, which CI prints.

The extracted netlist that signoff simulates for a drawn block is Magic's, through
`signoff extract`, with each transistor's fingers merged back into one device by
scripts/merge_fingers.tcl (the `extracted` entry of each configuration), because Magic writes
every finger as a device of its own and the whole-macro benches ran several times slower on that.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, builds the controller for d_cosim and as kit cells, draws both layouts into build/gds and extracts them into build/pex, and checks the bench load's words against their generator |
| `make sim` | runs the regulate bench at tt and prints its figures |
| `make check` | the test command: everything above, the controller's Icarus cases, `signoff run` on each configuration, then the CPU time of every bench |
| `make verif_gates` | the controller's Icarus cases on the synthesized netlist |
| `make plots` | checks or installs matplotlib and numpy, reruns the wake-up at tt and redraws doc/wakeup_tt.png, and redraws the two layout pictures |
| `make records` | the recorded runs outside CI, each also a target of its own, kept in doc/records/: `xtrtol_check`, `load_stop`, `start_after_ready`, `wake_0v95` and `crossed` (the short benches at crossed corners) |

`.ci/run` installs what the build uses and calls `make check`.

## Simulation cost

@@COST@@

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and xschemrc |
| spice/ | hs_slices, hs_sense and hs_core |
| layout/ | Magic Tcl of the slice array and the sensing core, their make fragments, the picture script |
| rtl/ | hs_ctrl.sv and the always-on hs_alarm.sv |
| bench/ | ngspice decks, the harness and settled start that they share, hs_load and the d_cosim wrapper |
| verif/ | the controller's Icarus bench, reset test and list of known misses |
| scripts/ | controller synthesis and SPICE writer, the alarm-path cone, finger merging, CPU summary, test runner |
| signoff/ | configurations, copies of the locked limits, pending |
| sweeps/ | configurations of the recorded runs outside CI |
| doc/ | datasheet, design review, failure notes, xtrtol check, records/ of the runs outside CI, plots |
| tests/ | cases/ (bench load words and their generator), fixtures/, faults/ (planted bugs) |
