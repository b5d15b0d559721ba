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

| Row | What | Limit | Figure | Run | From |
|---|---|---|---|---|---|
| `function_tt` | attenuation at 20 MHz, whole macro, tt | ≥ 34 dB | 64.1 dB | CI run, regulate, tt | extracted slices, schematic core |
| `function` | attenuation at 20 MHz, whole macro, every corner | ≥ 34 dB | 56.2 dB (ff_hot); 64.1 tt, 65.4 ss_cold | CI run, regulate, 3 corners | extracted slices, schematic core |
| `attenuation` | attenuation, extracted core | ≥ 34 dB | 56.2 dB (ff_hot), the sensing core still a schematic | CI run, regulate, 3 corners | extracted slices, schematic core |
| `attenuation_stretch` | attenuation, stretch | ≥ 46 dB | 56.2 dB (ff_hot) | CI run, regulate, 3 corners | extracted slices, schematic core |
| `vaes_min` | lowest V_AES in steady state | ≥ 0.68 V | 0.703 V (ff_hot) | CI run, regulate, 3 corners | extracted slices, schematic core |
| `vaes_max` | highest V_AES in steady state | ≤ 0.80 V | 0.777 V (tt) | CI run, regulate, 3 corners | extracted slices, schematic core |
| `loop_stability` | code peak to peak in steady state | ≤ 2 slices | 1 slice (tt, ss_cold) | CI run, regulate, 3 corners | extracted slices, schematic core |
| `wakeup` | PD falling to V_AES in band, READY with every check decided | ≤ 8 us | 7.11 us | CI run, regulate, 3 corners | extracted slices, schematic core |
| `alarm_quiet_loaded` | alarms at rated load | 0 | 0 | CI run, regulate, 3 corners | extracted slices, schematic core |
| `alarm_quiet` | alarm at 1.14 and 1.32 V, V_AES 0.80 V | 0 | 0 in 30 runs | CI run, detector, 3 corners x 2 supplies x 5 samples | schematic core |
| `alarm_before_knee` | attenuation in the window before ALARM, VDD falling | ≥ 20 dB | 48.2 dB (ff_hot sample 1) over 8 runs, ALARM at 0.930 to 0.950 V; ss_cold sample 2 stopped on a time step (pending) | CI run, knee, 3 corners x 3 samples | extracted slices, schematic core |
| `offset_sigma` (project) | detector offset in VDD, sigma | ≤ 15 mV | 8.05 mV (mean trip 982 mV) | CI run, trip, 30 samples at tt | schematic core |
| `offset_sigma` (hs_sense) | the same, drawn core | ≤ 15 mV | 3.35 mV (mean trip 983 mV) | CI run of signoff/hs_sense.toml | extracted core |
| `attenuation` (hs_slices) | attenuation of the drawn array, V_AES 0.68 and 0.80 V | ≥ 34 dB | 53.0 dB (ff_hot, 0.80 V); up to 65.3 dB | CI run of signoff/hs_slices.toml | extracted slices |
| `alarm_step` | ALARM after VDD steps 1.20 to 0.85 V | ≤ 5 us | 2.63 us at every corner | CI run, step, 3 corners | extracted slices, schematic core |
| `bias_top_startup` | VBP settled after PD falls | ≤ 1000 ns | 430 ns (ss_cold) | CI run, bias, 3 corners | extracted slices |
| `bias_casc_startup` | VBC settled after PD falls | ≤ 1000 ns | 593 ns (ss_cold) | CI run, bias, 3 corners | extracted slices |
| `powerdown` | VDD current in power-down, ff_hot | ≤ 5 uA | 1.17 uA | CI run, powerdown, ff_hot | extracted slices, controller as kit cells |
| `overhead` | VDD current other than the slices', tt | ≤ 120 uA | not measured: the macro alone draws 64.7 uA; the controller on transistors is not run yet | CI run, overhead, tt | extracted slices, schematic core |
| `vaes_min_edges` (project) | lowest V_AES at the lowest resting code | ≥ 0.68 V | 0.698 V (ff_hot, code 14) | CI run, edges, 3 corners | extracted slices, schematic core |
| `vaes_max_edges` (project) | highest V_AES at the highest resting code | ≤ 0.80 V | 0.790 V (ss_cold, code 54) | CI run, edges, 3 corners | extracted slices, schematic core |
| `attenuation_edges` (project) | attenuation at either resting edge | ≥ 34 dB | 54.5 dB (ff_hot, code 15) | CI run, edges, 3 corners x 2 codes | extracted slices, schematic core |
| `powerup_alarm` (project) | alarm_set or ALARM while the alarm path wakes | 0 | 0 (alarm_set at most 0.22 VDD) | CI run, powerup, 3 corners | schematic header, kit cells |
| `vref_lost` (project) | ALARM with VREF at 0 V | 1 | 1 | CI run, detector, tt | schematic core |
| `model_agreement` | model against extracted core | ≤ 2 dB | not built yet |  |  |
| `correlation_stretch` | peak correlation ratio, model | ≤ 0.1 | not built yet |  |  |
| `ctrl_bench`, `ctrl_reset` | controller bench failures, unknown outputs after reset | 0 | not signoff benches yet (make check runs 12 Icarus cases and the reset test, all passing) |  |  |
| `flow_violations`, `flow_setup_slow`, `flow_hold_slow`, `flow_setup_fast`, `flow_hold_fast` | controller flow | 0 violations, slack ≥ 0 | not built yet |  |  |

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

The clean-clone CI run of this cut (`.ci/run` with ../shared beside it and an empty HOME, on this
machine's 8 cores with nothing else running) took 32 minutes and 13,079 CPU-seconds in all, that
is 218 CPU-minutes for the build, the Icarus cases, DRC, LVS and every simulation together. It
ended SIGNOFF OPEN for haulshield.toml and SIGNOFF PASS for hs_slices.toml and hs_sense.toml, and
exited 0. The simulation alone is over the 200 CPU-minute limit of CI and well over the 160 planned
for this stage (signoff/pending, `ci_cost`).

The CPU time of each bench is ngspice's own analysis time, summed by scripts/bench_cpu.tcl at the
end of `make check`. The eight runs at a time shared the cores with each other, so these figures are
wall-clock times of one thread each and run a little above CPU time.

| Bench | Runs per CI | Simulated | Minutes per CI | Allowance |
|---|---|---|---|---|
| regulate | 3 | 8.35 us from PD falling | 79.6 | 45 |
| knee | 9 | settled from 0.99 V to ALARM, about 3 us | 52.2 | 40 |
| detector | 31 | 2.2 us, reduced circuit (30 quiet runs and the VREF-lost run) | 31.5 | 20 |
| step | 3 | settled, to ALARM, about 3.1 us | 17.0 | 10 |
| edges | 6 | settled, 1.1 us | 17.1 | 20 with the next three |
| powerdown | 1 | 0.4 us, controller as 9,800 kit-cell transistors | 7.6 | (edges) |
| bias | 3 | 3 us, biases and slices | 1.4 | (edges) |
| powerup | 3 | 0.5 us, alarm path on transistors | 0.7 | (edges) |
| overhead | 1 | settled, 1.1 us, macro part only | 3.3 | 15 |
| trip, in haulshield.toml and hs_sense.toml | 30 + 30 | bisection, 4 short runs each | not printed by the deck; about 0.3 a run by hand | 20 |
| slices (hs_slices.toml) | 6 | .ac | under 1 | 5 |

Regulate is the largest overrun: the whole macro costs about 3 CPU-minutes per simulated
microsecond at tt, and the row needs the wake-up from PD and two tracking windows. The cost rate
comes from those runs; the earlier first-cut rate was 4.3 CPU-minutes per microsecond before
xtrtol was set.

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
