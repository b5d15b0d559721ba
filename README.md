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
cut; the figure is the worst over the row's corners and samples. Every analog leaf is drawn (the
slice array, the sensing core, both bias generators, the level shifter, the header and the V_AES
capacitor), and every whole-macro bench simulates their extracted netlists (capacitance only, one
device a transistor), and so are the kit cells that the decks place between the controller and the
analog blocks, from the kit's own layout. The controller runs as RTL in Icarus through d_cosim,
except in the powerup bench and the overhead bench's transistor parts, where it is kit cells on
transistors. Rows that are not met stand in [signoff/pending](signoff/pending) with the reason.

| Row | What | Limit | Figure | Run | From |
|---|---|---|---|---|---|
| `function_tt` | attenuation at 20 MHz, whole macro, tt, controller as RTL, its own current left out | ≥ 34 dB | 68.7 dB | CI run, regulate, tt | extracted |
| `function` | attenuation at 20 MHz, whole macro, every corner, controller as RTL, its own current left out | ≥ 34 dB | 53.2 dB (ff_hot); 68.7 tt, 53.3 ss_cold | CI run, regulate, 3 corners | extracted |
| `attenuation` | attenuation, extracted, controller as RTL, its own current left out | ≥ 34 dB | 53.2 dB (ff_hot) | CI run, regulate, 3 corners | extracted |
| `attenuation_stretch` | attenuation, stretch, controller as RTL, its own current left out | ≥ 46 dB | 53.2 dB (ff_hot) | CI run, regulate, 3 corners | extracted |
| `vaes_min` | lowest V_AES from READY's first rise to 12 us | ≥ 0.68 V | 0.703 V (tt) | CI run, regulate, 3 corners | extracted |
| `vaes_max` | highest V_AES from READY's first rise to 12 us | ≤ 0.80 V | 0.784 V (ff_hot) | CI run, regulate, 3 corners | extracted |
| `loop_stability` | code peak to peak from READY's first rise to 12 us | ≤ 2 slices | 0.5 slice | CI run, regulate, 3 corners | extracted |
| `wakeup` | PD falling to READY with every check decided, READY and V_AES in band from then to 12 us | ≤ 8 us | 6.61 us at every corner | CI run, regulate, 3 corners | extracted |
| `ready_falls` (project) | READY falls after its first rise, wake-up at rated load | 0 | 0 | CI run, regulate, 3 corners | extracted |
| `alarm_quiet_loaded` | alarms at rated load | 0 | 0 | CI run, regulate, 3 corners | extracted |
| `alarm_quiet` | alarm at 1.14 and 1.32 V, V_AES 0.80 V | 0 | 0 in 30 runs | CI run, detector, 3 corners x 2 supplies x 5 samples | extracted |
| `alarm_before_knee` | attenuation in the window before ALARM, VDD falling | ≥ 20 dB | 44.4 dB (ss_cold sample 3), ALARM at 0.910 V | CI run, knee from 0.95 V, 3 corners x 3 samples | extracted |
| `offset_sigma` (project) | detector offset in VDD, sigma | ≤ 15 mV | 4.64 mV (mean trip 983 mV) | CI run, trip, 30 samples at tt | extracted |
| `offset_sigma` (hs_sense) | the same, in the block's own configuration | ≤ 15 mV | 4.72 mV (mean trip 983 mV) | CI run of signoff/hs_sense.toml | extracted sensing core, the rest schematics |
| `attenuation` (hs_slices) | attenuation of the drawn array, V_AES 0.68 and 0.80 V | ≥ 34 dB | 53.0 dB (ff_hot, 0.80 V); up to 65.3 dB | CI run of signoff/hs_slices.toml | extracted array, the rest schematics |
| `attenuation` (hs_vaes_cap) | attenuation with the drawn V_AES capacitor, V_AES 0.68 and 0.80 V | ≥ 34 dB | 51.9 dB (ff_hot, 0.80 V); up to 64.6 dB | CI run of signoff/hs_vaes_cap.toml | extracted capacitor, the rest schematics |
| `bias_top_startup` (hs_bias_top) | VBP of the drawn generator settled after PD falls | ≤ 1000 ns | 430 ns (ss_cold) | CI run of signoff/hs_bias_top.toml | extracted generator, the rest schematics |
| `bias_casc_startup` (hs_bias_casc) | VBC of the drawn generator settled after PD falls | ≤ 1000 ns | 592 ns (ss_cold) | CI run of signoff/hs_bias_casc.toml | extracted generator, the rest schematics |
| `alarm_quiet` (hs_lshift) | alarm at 1.14 and 1.32 V, V_AES 0.80 V, through the drawn level shifters | 0 | 0 in 18 runs | CI run of signoff/hs_lshift.toml, 3 corners x 2 supplies x 3 samples | extracted level shifters, the rest schematics |
| `powerdown` (hs_header) | VDD current in power-down through the drawn header, ff_hot | ≤ 5 uA | 1.015 uA | CI run of signoff/hs_header.toml | extracted header, the rest schematics, VDDA held at 0 V (header bound) |
| `alarm_step` | ALARM after VDD steps 1.20 to 0.85 V | ≤ 5 us | 2.63 us at every corner | CI run, step, 3 corners | extracted |
| `bias_top_startup` | VBP settled after PD falls | ≤ 1000 ns | 429 ns (ss_cold) | CI run, bias, 3 corners | extracted |
| `bias_casc_startup` | VBC settled after PD falls | ≤ 1000 ns | 592 ns (ss_cold) | CI run, bias, 3 corners | extracted |
| `powerdown` | VDD current in power-down, ff_hot | ≤ 5 uA | 1.040 uA (1.032 uA with hs_ctrl on transistors, make powerdown_controller) | CI run, powerdown, ff_hot | extracted, VDDA held at 0 V (header bound) |
| `overhead` | VDD current other than the slices', tt | ≤ 120 uA | 110.9 uA: macro 62.4, hs_ctrl's ring parts 23.5, its CLK part 25.0 | CI run, overhead, tt | extracted; hs_ctrl as kit-cell transistors by clock domain |
| `vaes_min_edges` (project) | lowest V_AES at the lowest resting code | ≥ 0.68 V | 0.695 V (ff_hot, code 14) | CI run, edges, ff_hot side 0 | extracted |
| `vaes_max_edges` (project) | highest V_AES at the highest resting code | ≤ 0.80 V | 0.788 V (ss_cold, code 54) | CI run, edges, ss_cold side 1 | extracted |
| `attenuation_edges` (project) | attenuation at the lowest resting code | ≥ 34 dB | 51.5 dB (ff_hot, code 14) | CI run, edges, ff_hot side 0 | extracted |
| `powerup_alarm` (project) | alarm_set or ALARM while the alarm path wakes | 0 | 0 | CI run, powerup, 3 corners | extracted, alarm path as kit cells |
| `vref_lost` (project) | ALARM with VREF at 0 V | 1 | 1 | CI run, detector, tt | extracted |
| `model_agreement` | model's attenuation against the extracted macro's, tt | ≤ 2 dB | 0.85 dB (model 66.2 dB, extracted 65.3 dB) | CI run, model, tt | model fitted to the extracted macro |
| `model_attenuation` (project) | the model's own attenuation at 20 MHz, tt | ≥ 34 dB | 66.2 dB | CI run, model, tt | model |
| `correlation_stretch` | peak correlation with 1 uA rms noise, over the unprotected load's | ≤ 0.1 | 0.094 (0.094 against 1.000) | CI run, correlation, tt | model, 10,000 patterns |
| `ctrl_bench` | failures of the controller bench around the model | 0 | 0 failed of 38 checks, no known miss | CI run, ctrl_bench | RTL in Icarus, model plant |
| `ctrl_reset` | unknown output bits of hs_ctrl and hs_alarm after reset | 0 | 0 (RTL 0, gates 0) | CI run, ctrl_reset | RTL, and the synthesized netlist on the kit's Verilog cells |
| `flow_violations` | routing and antenna violations of the controller's flow | 0 | 0 | CI run, ctrl_flow | ORFS on hs_ctrl |
| `flow_setup_slow`, `flow_hold_slow` | controller slack, slow corner, 5 % derate | ≥ 0 ns | setup 4.49 ns, hold 0.247 ns | CI run, ctrl_flow | ORFS on hs_ctrl |
| `flow_setup_fast`, `flow_hold_fast` | controller slack, fast corner, 5 % derate | ≥ 0 ns | setup 4.79 ns, hold 0.103 ns | CI run, ctrl_flow | ORFS on hs_ctrl |
| `ctrl_current` (project) | hs_ctrl's current at rated load, tt | ≤ 40 uA | missed: 48.5 uA, in signoff/pending | CI run, overhead, tt | kit-cell transistors by clock domain |
| `ctrl_line` (project) | hs_ctrl's 20 MHz line from its charge once a window, tt | ≤ 0.5 uA | missed: 38.0 uA (19.0 pC a window), in signoff/pending | CI run, overhead, tt | kit-cell transistors |
| `slice_saturation` (project) | smaller of Vds - Vdsat of MT and MC, unit slice on both bias generators, V_AES 0.68 and 0.80 V | ≥ 0 mV | 22.4 mV (MC, ff_hot, 0.80 V); MT 27.8 mV (ss_cold, 0.80 V) | CI run, saturation, 3 corners x 2 | extracted bias generators, slice schematic |
| `vaes_min_1v32`, `vaes_max_1v32` (project) | V_AES from READY's first rise to 12 us, rated load, tt, VDD 1.32 V | 0.68 to 0.80 V | 0.693 to 0.768 V | CI run, regulate at tt and 1.32 V | extracted |
| `wakeup_1v32`, `ready_falls_1v32` (project) | the same wake-up, and READY's falls after its first rise | ≤ 8 us, 0 | 6.61 us; 0 | CI run, regulate at tt and 1.32 V | extracted |
| `alarm_quiet_1v32`, `attenuation_1v32` (project) | alarms and attenuation there | 0, ≥ 34 dB | 0, 61.9 dB | CI run, regulate at tt and 1.32 V | extracted |
| `wakeup_clk_late`, `ready_falls_clk_late` (project) | the rated-load wake-up at tt with CLK's first edge 47 ns later, and READY's falls after its first rise | ≤ 8 us, 0 | 6.60 us; 0 | CI run, regulate at tt with t_clk 47 ns | extracted |
| `vaes_min_clk_late`, `vaes_max_clk_late`, `alarm_quiet_clk_late`, `attenuation_clk_late` (project) | V_AES from READY's first rise to 12 us, alarms and attenuation there | 0.68 to 0.80 V, 0, ≥ 34 dB | 0.713 to 0.767 V, 0, 55.0 dB | CI run, regulate at tt with t_clk 47 ns | extracted |
| `vaes_min_step`, `vaes_max_step` (project) | V_AES with READY high through a load stop and restart | 0.68 to 0.80 V | 0.711 to 0.754 V | CI run, load_step, ss_cold | extracted |
| `ready_out_step` (project) | windows with READY high and V_AES out of band, beyond the two after each step | 0 | 0 | CI run, load_step, ss_cold | extracted |
| `recovery_step` (project) | windows from a load step to a whole window with READY high and V_AES in band | ≤ 12 | 8 | CI run, load_step, ss_cold | extracted |
| `alarm_quiet_step` (project) | alarms through the load steps | 0 | 0 | CI run, load_step, ss_cold | extracted |

The attenuation of the whole macro with its controller's current is not shown; its 20 MHz line
alone is 38.0 uA by the bound of row `ctrl_line`.

The loop itself is checked on the fitted model over VDD 1.14 to 1.32 V, four CLK phases and five
load cases by `make loop_grid` (doc/records/loop_grid.txt, doc/loop.rst): every rated-load wake-up
raises READY by 7.61 us and every load step gets READY back in time, V_AES stays in band from
READY's first rise in every wake-up, and READY comes late in 28 light-load wake-ups (signoff/pending
`loop_grid`). On transistors the rated-load wake-up raises READY at its first chance, 6.57 to 6.61
us after PD, at each corner and at tt with 1.32 V with CLK's first edge at the bench's phase and
15.6, 31.25 and 47 ns later (CI rows, `make clk_quarter`, `make clk_phase` and `make clk_late`,
doc/records/clk_*.txt), with V_AES at 0.691 to 0.784 V from READY on and no READY fall. `make
supply_ends` runs the other supply ends at the bench's phase and 47 ns later: READY at 6.60 to 6.61
us in nine of the ten runs and at 7.61 us at ss_cold with 1.32 V at the bench's phase, V_AES at
0.699 to 0.771 V from READY on, no READY fall (doc/records/supply_end_*.txt). All of these records simulate every leaf extracted.

"Extracted" means the whole macro with every analog leaf extracted, and the kit cells between the
controller and the analog blocks (enable inverters, buffers and the power-good gate) extracted from
the kit's own layout. The attenuation figures carry the trapezoidal rule's error of up to about
1.4 dB at 50 dB and 0.25 dB at the 34 dB limit (doc/numerics.rst).

The overhead row sums three transistor runs of its bench: the macro settled at rated load with the
controller in d_cosim, hs_ctrl's three ring parts on the ring periods of that run, and its CLK part
over the sixteen cycles after reset (window 0 and the first half of window 1). No part of it comes from a Liberty estimate (doc/datasheet.rst,
Overhead).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). CI
builds everything and then runs `signoff run` whole on each configuration in signoff/:
haulshield.toml (kind models: every locked row and the project's own rows, on the whole macro) and
one configuration of kind analog for each drawn leaf (hs_slices, hs_sense, hs_vaes_cap, hs_bias_top,
hs_bias_casc, hs_lshift and hs_header: DRC, LVS, extraction and the block's locked row). Only a run
whose last line is SIGNOFF PASS is signed off. A configuration whose failures all stand in
signoff/pending ends SIGNOFF OPEN; CI prints that list. hs_vaes_cap ends OPEN on the kit's
recommended limit of MIM area per chip (MIM.gR), which 300 pF of cap_cmim exceeds however it is
drawn, and haulshield.toml on the rows listed there.

The extracted netlist that signoff simulates for a drawn block is Magic's, through
`signoff extract`, with each transistor's fingers merged back into one device by
scripts/merge_fingers.tcl (the `extracted` entry of each configuration), because Magic writes
every finger as a device of its own and the whole-macro benches ran several times slower on that.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, builds the controller for d_cosim and as kit cells, draws the seven analog leaves into build/gds and extracts them and the four kit cells that the decks place around them (from the kit's own layout) into build/pex, and checks the bench load's words against their generator |
| `make sim` | runs the regulate bench at tt and prints its figures |
| `make check` | the test command: everything above, the controller's Icarus cases, the correlation measurement's tests, `signoff run` on each configuration, then the CPU time of every bench |
| `make model` | compiles the Verilog-A model (model/haulshield.va) with OpenVAF into build/model; `make` does it too |
| `make ctrl_flow` | runs the kit's ORFS flow on hs_ctrl in build/flow, as the ctrl_flow bench does, and prints its figures |
| `make meas_test` | the correlation measurement's pytest cases (meas/tests; a case listed in meas/tests/misses.txt is a known miss and does not fail) |
| `make verif_gates` | the controller's Icarus cases on the synthesized netlist |
| `make plots` | checks or installs matplotlib and numpy, reruns the wake-up at tt, the trip bench of signoff/hs_sense.toml, the model bench and the attenuation sweep at tt, and redraws doc/wakeup_tt.png, doc/trip_tt.png, doc/knee_model_tt.png, doc/attenuation_ac_tt.png and the seven layout pictures |
| `make loop_grid` | the controller around the fitted model at tt, ss_cold and ff_hot, over VDD 1.14, 1.20 and 1.32 V, four CLK phases and five load cases (wake-up at rated load and with the bleed alone, load stop, restart, start after READY), recorded in doc/records/loop_grid.txt; about 5 CPU-minutes |
| `make records` | the recorded runs outside CI, each also a target of its own, kept in doc/records/: `xtrtol_check`, `numerics_check` (the integration settings against a reference), `vaes_mismatch_sweep`, `load_stop`, `load_step` (tt and ff_hot), `start_after_ready`, `wake_0v95`, `wake_1v32`, `supply_ends` (rated-load wake-ups at the other supply ends), `vdd_step_deep` (VDD stepped to 0.75 and 0.65 V), `clk_quarter`, `clk_phase` and `clk_late` (rated-load wake-ups with CLK's first edge 15.6, 31.25 and 47 ns later), `powerdown_controller` (power-down with hs_ctrl on transistors, against the header bound of the powerdown row), `loop_grid` and `crossed` (the short benches at crossed corners) |

`.ci/run` installs what the build uses (pytest into build/pydeps where the Python has none) and calls `make check`.

## Simulation cost

The table gives each bench's CPU time in the clean-clone CI run of this cut (`.ci/run` with a copy
of ../shared beside it, an empty HOME and CI=true, on this machine's 8 cores), from ngspice's own
analysis time or the command bench's cpu_s, as `make check` prints it at the end. The run took 27.7
minutes and 112.2 CPU-minutes of simulation, with nothing beside it. The run before it, of the same
circuits, benches and controller, took 30.1 minutes and 133.7 CPU-minutes (regulate 44.0, overhead
26.7, load_step 9.4, knee 11.9, ctrl_flow 8.2) with the same figures: the cost moves by a fifth
from run to run here, and the earlier runs of the former controller took 115.0 to 136.8.

| Bench | Runs per CI | Simulated | CPU-minutes | Allowance |
|---|---|---|---|---|
| regulate, at the three corners, at tt with 1.32 V and at tt with CLK 47 ns later | 3 + 1 + 1 | 12 us from time zero, PD falling at 0.2 us | 35.1 | 20 + 7, none for the last |
| load_step | 1 | settled, stop, restart, 14 us at ss_cold | 7.7 | 8 |
| knee | 9 | settled from 0.95 V to ALARM, about 2.1 us | 9.2 | 16 |
| step | 3 | settled, to ALARM, about 3.1 us | 5.2 | 8 |
| detector | 31 | 2.2 us, reduced circuit | 4.7 | 6 |
| trip, in haulshield.toml and hs_sense.toml | 30 + 30 | search of 4 runs of 0.44 us each | 4.5 + 4.7 | 8 |
| edges | 2 | settled, 1.1 us, the two worst cases | 1.7 | 10 with the next four |
| powerdown | 1 | 0.4 us from a supply ramp, VDDA held at 0 V | 0.1 | (edges) |
| bias | 3 | 3 us, biases and slices | 0.5 | (edges) |
| powerup | 3 | 0.5 us, alarm path on transistors | 0.6 | (edges) |
| saturation | 6 | operating point of a unit slice and both bias generators | under 0.1 | (edges) |
| overhead | 1 | macro settled 1.1 us; hs_ctrl's ring parts 0.45 us and CLK part 1.1 us on transistors | 24.1 (macro 0.7, ring parts 5.2, CLK part 18.2) | 10 |
| slices, in hs_slices.toml | 6 | operating point and one AC point | under 0.1 | 1 |
| the later drawn leaves' configurations: bias twice, detector over the level shifters, powerdown, slices with the drawn capacitor | 3 + 3 + 18 + 1 + 6 | as above | 0.4 + 0.4 + 3.3 + 0.1 + under 0.1 | 8 |
| model, correlation, ctrl_bench, ctrl_flow | 1 each | fit decks and model runs; ORFS on hs_ctrl on two threads | 2.9 + 0.6 + 0.6 + 5.8 | 11 |
| total | | | 112.2 | 121 |

The planted faults' reruns are not in the total: they took 56 s on the wall for haulshield.toml's
two (bias_casc_low on the saturation row and ctrl_target_filter on the controller bench), 14 s for
bias_top_decap, 5 s for slices_cascode_well and 6 s for vaes_cap_multiplier. Extracting the V_AES
capacitor array takes about 7 s of the build.

This run is within the 120 CPU-minutes that CI must stay near and the 30 minutes on 8 cores, but
the run before it was not, and regulate and overhead are over their allowances here; signoff/pending
lists this as `ci_cost`, `overhead_cpu` and `load_step_cpu`. The regulate bench's fifth run, at tt
with CLK's first edge 47 ns later, holds the wake-up at the phase where it was seen late and has no
allowance of its own; the bench now ends at 12 us instead of 12.5 us, still five windows past
READY's first chance, which pays for about a fifth of that run. The CLK part of the overhead bench
took 18.2 and 19.6 CPU-minutes in the two runs, against 14.5 for the former controller, which had
14,028 transistors against 15,164; a run of it here without rshunt (doc/numerics.rst) took 19.0. It
sets the run's length on the wall: the macro, then the ring and CLK parts side by side. The
load_step bench needs 14 us because the re-acquisition after the restart takes eight windows. The
powerdown row costs 0.1 CPU-minutes, against 10.2 with hs_ctrl on transistors, and the faults rerun
short benches rather than the model.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and xschemrc |
| spice/ | hs_slices, hs_sense and hs_core |
| layout/ | Magic Tcl of the seven analog leaves, their make fragments, the picture script |
| rtl/ | hs_ctrl.sv and the always-on hs_alarm.sv |
| bench/ | ngspice decks, the harness and settled start that they share, hs_load and the d_cosim wrapper |
| verif/ | the controller's Icarus bench, reset test and list of known misses |
| model/ | the Verilog-A model of the macro and its make fragment |
| flow/ | ORFS configuration, SDC and hooks of hs_ctrl, and the script that runs the flow and reads its reports |
| meas/ | the correlation measurement of pin current against the load's Hamming weight, its pytest cases and make fragment |
| scripts/ | controller synthesis and SPICE writer, the alarm-path cone, finger merging, CPU summary, test runner, datasheet plots |
| signoff/ | configurations, copies of the locked limits, pending |
| sweeps/ | configurations of the recorded runs outside CI |
| doc/ | datasheet, design review, failure notes, xtrtol check and integration settings, records/ of the runs outside CI, plots |
| tests/ | cases/ (bench load words and their generator, correlation inputs), fixtures/, faults/ (planted bugs) |
