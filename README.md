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
synthesized kit-cell netlist on transistors. "CI run" is `signoff run signoff/haulshield.toml`
within `.ci/run` on a clean clone of this cut; the earlier `signoff sim` runs of each bench gave the
same figures. Rows that are not met stand in [signoff/pending](signoff/pending) with the reason.

| Row | What | Limit | Figure | Run | From |
|---|---|---|---|---|---|
| `function_tt` | attenuation at 20 MHz, whole macro, tt | ≥ 34 dB | 62.2 dB | CI run, regulate, tt | schematic |
| `function` | attenuation at 20 MHz, whole macro, every corner | ≥ 34 dB | 57.4 dB (ff_hot); 62.2 tt, 62.4 ss_cold | CI run, regulate, 3 corners | schematic |
| `attenuation` | attenuation, extracted core | ≥ 34 dB | 57.4 dB, from the schematic: no layout yet | CI run, regulate, 3 corners | schematic |
| `attenuation_stretch` | attenuation, stretch | ≥ 46 dB | 57.4 dB (ff_hot) | CI run, regulate, 3 corners | schematic |
| `vaes_min` | lowest V_AES in steady state | ≥ 0.68 V | 0.703 V (ff_hot) | CI run, regulate, 3 corners | schematic |
| `vaes_max` | highest V_AES in steady state | ≤ 0.80 V | 0.777 V (tt) | CI run, regulate, 3 corners | schematic |
| `loop_stability` | code peak to peak in steady state | ≤ 2 slices | 1 slice (tt, ss_cold) | CI run, regulate, 3 corners | schematic |
| `wakeup` | PD falling to V_AES in band, READY | ≤ 8 us | 7.11 us | CI run, regulate, 3 corners | schematic |
| `alarm_quiet_loaded` | alarms at rated load | 0 | 0 | CI run, regulate, 3 corners | schematic |
| `alarm_quiet` | alarm at 1.14 and 1.32 V, V_AES 0.80 V | 0 | 0 in 30 runs | CI run, detector, 3 corners x 2 supplies x 5 samples | schematic |
| `alarm_before_knee` | attenuation in the window before ALARM, VDD falling | ≥ 20 dB | 49.3 dB (ff_hot sample 1); ALARM at VDD 0.927 to 0.947 V | CI run, knee, 3 corners x 3 samples | schematic |
| `offset_sigma` | detector offset in VDD, sigma | ≤ 15 mV | 4.71 mV (mean trip 991 mV) | CI run, trip, 30 samples at tt | schematic |
| `alarm_step` | ALARM after VDD steps 1.20 to 0.85 V | ≤ 5 us | 2.63 us at every corner | CI run, step, 3 corners | schematic |
| `bias_top_startup` | VBP settled after PD falls | ≤ 1000 ns | 430 ns (ss_cold) | CI run, bias, 3 corners | schematic |
| `bias_casc_startup` | VBC settled after PD falls | ≤ 1000 ns | 594 ns (ss_cold) | CI run, bias, 3 corners | schematic |
| `powerdown` | VDD current in power-down, ff_hot | ≤ 5 uA | 1.09 uA | CI run, powerdown, ff_hot | schematic, controller as kit cells |
| `overhead` | VDD current other than the slices', tt | ≤ 120 uA | not measured: the macro alone draws 64.0 uA; the controller on transistors is not run yet | CI run, overhead, tt | schematic |
| `model_agreement` | model against extracted core | ≤ 2 dB | not built yet |  | model |
| `correlation_stretch` | peak correlation ratio, model | ≤ 0.1 | not built yet |  | model |
| `ctrl_bench` | controller bench failures | 0 | not a signoff bench yet (make check runs 9 Icarus cases, all passing) |  |  |
| `ctrl_reset` | unknown outputs after reset | 0 | not a signoff bench yet (make check: unknown_outputs = 0) |  |  |
| `flow_violations`, `flow_setup_slow`, `flow_hold_slow`, `flow_setup_fast`, `flow_hold_fast` | controller flow | 0 violations, slack ≥ 0 | not built yet |  |  |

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
| `make plots` | reruns the wake-up at tt with its waveforms kept and redraws doc/wakeup_tt.png (about 40 CPU-minutes) |

`.ci/run` installs what the build uses and calls `make check`.

## Simulation cost

One simulated microsecond of the whole macro (about 430 PSP transistors, four free-running rings,
the load and d_cosim) costs 4.3 CPU-minutes at tt, 3.2 at ss_cold and 5.0 at ff_hot, with 8,600 to
13,600 timepoints and about 5.7 Newton iterations a timepoint. These rates come from the regulate
runs (`signoff sim signoff/haulshield.toml regulate`), each on one thread with the machine loaded by
up to eight runs. The CPU time of each bench, from the same `signoff sim` runs:

| Bench | Runs per CI | Simulated | CPU per run | CPU per CI |
|---|---|---|---|---|
| regulate | 3 | 8.35 us | 27 to 42 min | 104 min |
| step | 3 | to ALARM, about 4 us | 12 min | about 36 min |
| knee | 9 | to ALARM, about 6 us | 17 min | about 150 min |
| detector | 30 | 3.2 us, reduced circuit | 1.6 min | 47 min |
| trip | 30 | 8 short steps | 0.3 min | 10 min |
| bias | 3 | 3 us, biases and slices | 0.3 min | 1 min |
| powerdown | 1 | 1 us, controller as 9,800 kit-cell transistors | 13 min | 13 min |
| overhead | 1 | 2.15 us settled | 8.7 min | 9 min |

So a CI run takes about 370 CPU-minutes of ngspice, 170 over the 200 CPU-minute aim; regulate and
knee take 254 of them. On this machine's 8 cores the spec check of the clean-clone CI run took 4,966 s (83 minutes),
with other simulations sharing the machine for its first 25 minutes; the whole `.ci/run` took
about 85 minutes. The synthesized controller on transistors, which the overhead row needs, costs about 2 s a
timepoint (a 20 ns run took 12 minutes), so it is not run at all yet.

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
