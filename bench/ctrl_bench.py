#!/usr/bin/env python3
"""Controller bench: hs_ctrl in Icarus with the fitted Verilog-A model of the macro as its plant."""

import functools
import math
import os
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402

ROOT = model.ROOT
COSIM = f"{ROOT}/build/ctrl/hs_ctrl_cosim.vvp"

# Bench levels and times
VDD_NOMINAL = 1.20
VDD_RANGE = (1.14, 1.32)
VDD_STEP_LOW = 0.85
LEVEL = 1.2
WINDOW = 1e-6
T_PD = 0.2e-6
# READY must be up 8 us after PD falls, so every event after READY starts there.
T_EVENT = T_PD + 8e-6
# the fast CLK is low here, so a slowed or stopped CLK starts without a short pulse
T_CLOCK = T_EVENT + 40e-9
# the load's clock part stops and restarts between two of its pulses
T_LOAD_STOP = T_EVENT + 20e-9
LOAD_STOP_WINDOWS = 10
LOAD_DATA_SHARE = 0.2

# Limits
WAKE_LIMIT = 8e-6
VAES_BAND = (0.68, 0.80)
CODE_PP_LIMIT = 4
TRACK_WINDOWS = 3
STEP_LIMIT = 5e-6
RAMP_RATE = 0.02 / WINDOW
REF_LOST_LIMIT = 2 * WINDOW
# READY may stay high for up to two windows after a load step before the counts show it, and must
# be back, with V_AES in band, within twelve windows of the step.
EXCUSED_WINDOWS = 2
POINTS_PER_US = 10000
MAX_STEPS = (0.5e-9, 0.4e-9)
RECOVERY_LIMIT = 12 * WINDOW
WATCHDOG_EDGES = 512


class BenchError(Exception):
    pass


class Stalled(BenchError):
    """A run that stopped advancing or stopped on the time step, which a shorter step may pass."""


# Deck

def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {value:.6g}" for t, value in points) + ")"


def clock_lines(mode, phase=0.0):
    fast = f"Vclk_fast clk_fast 0 PULSE(0 {LEVEL} {phase:.6g} 1n 1n 30.25n 62.5n)"
    if mode == "run":
        return fast + "\nRclk clk_fast clk 100"
    if mode == "slow":
        slow = f"Vclk_slow clk_slow 0 PULSE(0 {LEVEL} {T_CLOCK + 10e-9:.6e} 1n 1n 124.25n 250n)"
        after = "v(clk_slow)"
    else:
        slow = ""
        after = "0"
    return f"""{fast}
{slow}
Bclk clk_s 0 V=(time < {T_CLOCK:.6e}) ? v(clk_fast) : {after}
Rclk clk_s clk 100"""


# hs_ctrl runs as RTL in Icarus through d_cosim, as in the whole-macro decks, so the bench checks
# the source that is synthesized and a run takes seconds. The synthesized controller on transistors
# costs about 0.3 s an iteration.
def cosim_deck(parameters, title, stop_time, vdd_points, vref, vref_points=None, pd_points=None,
               clock="run", load_stop=None, stop_on_alarm=False, load_points=None, max_step=MAX_STEPS[0],
               clock_phase=0.0):
    """load_points, if given, is the accelerator's activity against time (1 at rated load, the
    data part alone at LOAD_DATA_SHARE, 0 for the bleed alone); load_stop is a stop of its clock
    part between two times; clock_phase delays CLK's first rising edge."""
    vref_points = vref_points or [(0, vref)]
    pd_points = pd_points or [(0, LEVEL), (T_PD, LEVEL), (T_PD + 2e-9, 0)]
    if load_points is None:
        stop_start, stop_end = load_stop if load_stop else (1.0, 1.0)
        load_points = [(0, 1.0)]
        if load_stop:
            load_points = [(0, 1.0), (stop_start, 1.0), (stop_start + 1e-9, LOAD_DATA_SHARE),
                           (stop_end, LOAD_DATA_SHARE), (stop_end + 1e-9, 1.0)]
    # Triangles of 1.5 ns rise and fall with a 0.1 ns top, whose mean over a load period is one. A
    # top of 1 ps made ngspice take steps of 1e-20 s for ever in quiet runs with the bleed alone.
    peak = model.LOAD_PERIOD / 1.6e-9
    dout = " ".join(f"dout{k}" for k in range(71, -1, -1))
    din = " ".join(f"din{k}" for k in range(14))
    din_reversed = " ".join(f"din{k}" for k in range(13, -1, -1))
    stop_line = "stop when v(alarm) > 0.6" if stop_on_alarm else ""
    # A run takes about 2,700 time points a microsecond. Where ngspice accepts steps that no longer
    # advance the time, as it did in steady wake-ups with the bleed alone, the run stops at four
    # times that count, and simulate_steps runs it again with a shorter step.
    point_limit = int(math.ceil(stop_time / 1e-6)) * POINTS_PER_US
    return f"""Haulshield controller bench: {title}
* supply through the package, reference through 1 kohm
Vsup sup 0 {pwl(vdd_points)}
Rsup sup vdd_l 0.5
Lsup vdd_l vdd 0.5n
Vrefs ref_source 0 {pwl(vref_points)}
Rref ref_source vref 1k

* plant
Nmacro vdd 0 vaes vref ncode ck_bleed ck_ref ck_div hs_model
{model.model_card(parameters)}

* Every slice has its own PD switch, which the model leaves out, so PD gates the code here.
Bcode ncode 0 V=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6))/{LEVEL}*(v(pd) < {LEVEL / 2} ? 1 : 0)

* accelerator: 12.5 pC at 0.74 V once per 50 ns while PD is low, four fifths of it the clock part
Vshape shape 0 PULSE(0 {peak:.6g} 5n 1.5n 1.5n 0.1n 50n)
Vactivity activity 0 {pwl(load_points)}
Bload vaes 0 I={model.LOAD_AVERAGE:g}*v(shape)*v(vaes)/{model.LOAD_RAIL}*(v(pd) < {LEVEL / 2} ? 1 : 0)*v(activity)

* power-down, reset and clock
Vpd pd 0 {pwl(pd_points)}
Vrst rst_s 0 PWL(0 0 50n 0 52n {LEVEL})
Rrst rst_s rst_n 100
{clock_lines(clock, clock_phase)}
Vlow low 0 0

* controller, with its settled start unused
.model hs_to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model hs_to_analog dac_bridge(out_low=0 out_high={LEVEL} out_undef={LEVEL / 2} t_rise=100p t_fall=100p)
.model hs_controller d_cosim simulation="ivlng" sim_args=["hs_ctrl_cosim.vvp"]
Ain [clk rst_n pd ck_bleed ck_ref ck_div low low low low low low low low] [{din}] hs_to_digital
Actrl [{din_reversed}] [{dout}] hs_controller
Aflags [dout33 dout41 dout34 dout35 dout36 dout37 dout38 dout39 dout40] [ready alarm code0 code1 code2 code3 code4 code5 code6] hs_to_analog

.ic v(vaes)=0

.control
pre_osdi {model.OSDI}
set num_threads=1
set xtrtol=7
set wr_vecnames
set wr_singlescale
save v(vdd) v(vaes) v(ncode) v(ready) v(alarm) v(pd)
{stop_line}
stop after {point_limit}
tran 0.5n {stop_time * 1e9:.1f}n 0 {max_step * 1e9:.2f}n
let supply = v(vdd)
let rail = v(vaes)
let code = v(ncode)
let ready_level = v(ready)/{LEVEL}
let alarm_level = v(alarm)/{LEVEL}
let pd_level = v(pd)/{LEVEL}
wrdata waves.txt supply rail code ready_level alarm_level pd_level
.endc
.end
"""


# Runs

def simulate(run, name, text, stop_time):
    """One ngspice run on one thread in its own folder; returns its waveforms and CPU seconds."""
    folder = os.path.join(run, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(COSIM, os.path.join(folder, "hs_ctrl_cosim.vvp"))
    waves = os.path.join(folder, "waves.txt")
    if os.path.exists(waves):
        os.remove(waves)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with open(log) as handle:
        lines = handle.read().splitlines()
    # A run that stops on ALARM reports itself as interrupted. ngspice goes on past a line that it
    # cannot read and past a failed operating point with only a warning, and a clean run has none.
    stopped = any("condition met: stop" in line and "after" not in line for line in lines)
    limited = any("condition met: stop" in line and "after" in line for line in lines)
    errors = [line for line in lines if line.lower().startswith(("error", "warning"))
              or ("simulation interrupted" in line.lower() and not stopped)
              or "timestep too small" in line.lower() or "no convergence" in line.lower()]
    if process.returncode == 0 and limited:
        raise Stalled(f"{name} reached its time-point limit; see {log}")
    if any("timestep too small" in line.lower() for line in lines):
        raise Stalled(f"{name} stopped on the time step; see {log}")
    if process.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name} (exit {process.returncode}): {errors[:3]}; see {log}")
    if not os.path.isfile(waves):
        raise BenchError(f"{name} wrote no waveforms; see {log}")
    try:
        table = model.read_table(waves)
    except model.BenchError as error:
        raise BenchError(str(error)) from error
    if "time" not in table or table["time"].size < 100:
        raise BenchError(f"{name}: the waveforms hold too few points")
    if stopped and table["alarm_level"][-1] < 0.5:
        raise BenchError(f"{name} stopped with ALARM low; see {log}")
    if not stopped and table["time"][-1] < stop_time * (1 - 1e-6):
        raise BenchError(f"{name} ended at {table['time'][-1] * 1e6:.3f} us of {stop_time * 1e6:.3f} us; see {log}")
    return table, seconds


def simulate_steps(run, name, make_deck, stop_time):
    """simulate() at the usual maximum step, and once more at a shorter one where the run stopped
    advancing or stopped on the time step; returns the waveforms, the CPU seconds of the run that ended and a note of the retry.
    cpu_s at the end counts every run."""
    note = ""
    for max_step in MAX_STEPS:
        try:
            table, seconds = simulate(run, name, make_deck(max_step=max_step), stop_time)
        except Stalled as error:
            note = f"{error}, run again at {MAX_STEPS[-1] * 1e9:.1f} ns steps"
            continue
        return table, seconds, note
    raise BenchError(f"{name} stopped advancing at every maximum step")


def check_cosim():
    """A file that Icarus did not write leaves d_cosim waiting for ever, so we look at its header first."""
    if not os.path.isfile(COSIM):
        raise BenchError(f"{COSIM} is missing; run make first")
    with open(COSIM, errors="replace") as handle:
        head = handle.read(200)
    if not head.startswith("#!") or ":ivl_version" not in head:
        raise BenchError(f"{COSIM} is not an Icarus vvp file")


# Waveform figures

def first_rise(table, name, after=0.0):
    keep = (table["time"] >= after) & (table[name] > 0.5)
    index = np.nonzero(keep)[0]
    return float(table["time"][index[0]]) if index.size else None


def span(table, start, stop):
    return (table["time"] >= start) & (table["time"] <= stop)


def high_at(table, name, when):
    return float(np.interp(when, table["time"], table[name])) > 0.5


def value_at(table, name, when):
    return float(np.interp(when, table["time"], table[name]))


def ends_at(table):
    return float(table["time"][-1])


class Scenario:
    def __init__(self, name):
        self.name = name
        self.figures = []
        self.checks = []

    def figure(self, text):
        self.figures.append(text)

    def check(self, label, passed):
        self.checks.append((label, bool(passed)))

    def failures(self):
        return sum(1 for _, passed in self.checks if not passed)

    def line(self):
        failed = [label for label, passed in self.checks if not passed]
        verdict = "PASS" if not failed else "FAIL (" + ", ".join(failed) + ")"
        return f"scenario {self.name}: " + ", ".join(self.figures) + f"; {len(self.checks)} checks, {verdict}"


def wake_checks(scenario, table):
    """READY within the wake-up limit with no ALARM, V_AES in band from READY on, READY not falling
    again, and READY with V_AES in band lasting to the end from at most the wake-up limit."""
    ready = first_rise(table, "ready_level", T_PD)
    alarm = first_rise(table, "alarm_level", T_PD)
    scenario.figure("READY " + (f"{(ready - T_PD) * 1e6:.2f} us after PD" if ready else "never"))
    scenario.check("READY in time", ready is not None and ready - T_PD <= WAKE_LIMIT)
    scenario.check("no ALARM", alarm is None)
    scenario.figure("ALARM " + (f"at {alarm * 1e6:.2f} us" if alarm else "never"))
    if ready is None:
        scenario.check("V_AES in band", False)
        return None
    time, rail = table["time"], table["rail"]
    high = table["ready_level"] > 0.5
    keep = span(table, ready, ends_at(table))
    low, top = float(rail[keep].min()), float(rail[keep].max())
    falls = int(np.count_nonzero(high[:-1] & ~high[1:] & (time[1:] > ready)))
    good = high & (rail >= VAES_BAND[0]) & (rail <= VAES_BAND[1])
    bad = np.nonzero(~good)[0]
    settled = None if not good[-1] else (float(time[bad[-1] + 1]) if bad.size else float(time[0]))
    scenario.figure(f"V_AES {low:.3f} to {top:.3f} V after READY, READY falls {falls}")
    scenario.figure("in band for good " + (f"{(settled - T_PD) * 1e6:.2f} us after PD" if settled else "never"))
    scenario.check("V_AES in band", VAES_BAND[0] <= low and top <= VAES_BAND[1])
    scenario.check("READY stays", falls == 0)
    scenario.check("in band for good in time", settled is not None and settled - T_PD <= WAKE_LIMIT)
    return ready


def settled_before(scenario, table, when):
    alarm = first_rise(table, "alarm_level", T_PD)
    scenario.check("READY before the event", high_at(table, "ready_level", when) and (alarm is None or alarm > when))


# Scenarios

def evaluate_tracking(table):
    scenario = Scenario("tracking")
    ready = first_rise(table, "ready_level", T_PD)
    if ready is None or ends_at(table) < ready + TRACK_WINDOWS * WINDOW:
        scenario.figure("no READY or too short a run")
        scenario.check("code steady", False)
        scenario.check("V_AES in band", False)
        return scenario
    keep = span(table, ready, ready + TRACK_WINDOWS * WINDOW)
    codes = np.round(table["code"][keep])
    low, high = float(table["rail"][keep].min()), float(table["rail"][keep].max())
    scenario.figure(f"code {int(codes.min())} to {int(codes.max())} over {TRACK_WINDOWS} windows after READY")
    scenario.figure(f"V_AES {low:.3f} to {high:.3f} V")
    scenario.check("code steady", codes.max() - codes.min() <= CODE_PP_LIMIT)
    scenario.check("V_AES in band", VAES_BAND[0] <= low and high <= VAES_BAND[1])
    return scenario


def evaluate_wake(name):
    def evaluate(table):
        scenario = Scenario(name)
        wake_checks(scenario, table)
        return scenario
    return evaluate


def evaluate_step(table):
    scenario = Scenario("vdd_step")
    settled_before(scenario, table, T_EVENT)
    alarm = first_rise(table, "alarm_level", T_EVENT)
    scenario.figure("ALARM " + (f"{(alarm - T_EVENT) * 1e6:.2f} us after the step" if alarm else "never"))
    scenario.check("ALARM in time", alarm is not None and alarm - T_EVENT <= STEP_LIMIT)
    return scenario


def evaluate_ramp(knee):
    def evaluate(table):
        scenario = Scenario("vdd_ramp")
        settled_before(scenario, table, T_EVENT)
        alarm = first_rise(table, "alarm_level", T_EVENT)
        supply = value_at(table, "supply", alarm) if alarm else None
        scenario.figure("ALARM " + (f"at VDD {supply:.3f} V" if alarm else "never"))
        scenario.figure(f"knee {'at' if knee[1] else 'below'} {knee[0]:.3f} V" if knee else "no knee sweep")
        scenario.check("ALARM above the knee", alarm is not None and knee is not None and supply > knee[0])
        scenario.check("no ALARM in the supply range", alarm is not None and supply < VDD_RANGE[0])
        return scenario
    return evaluate


def evaluate_alarm(name, limit, start):
    def evaluate(table):
        scenario = Scenario(name)
        settled_before(scenario, table, start)
        alarm = first_rise(table, "alarm_level", start)
        if callable(limit):
            limit_now = limit(float(table["rail"][span(table, start, alarm or ends_at(table))].min()))
        else:
            limit_now = limit
        scenario.figure("ALARM " + (f"{(alarm - start) * 1e6:.2f} us after the event" if alarm else "never")
                        + f" (limit {limit_now * 1e6:.1f} us)")
        scenario.check("ALARM in time", alarm is not None and alarm - start <= limit_now)
        return scenario
    return evaluate


def evaluate_pd_pulses(pulses):
    def evaluate(table):
        scenario = Scenario("pd_while_alarmed")
        first_pulse = pulses[0][0]
        alarm = first_rise(table, "alarm_level", T_PD)
        scenario.figure("ALARM " + (f"at {alarm * 1e6:.2f} us" if alarm else "never"))
        scenario.check("ALARM before the pulses", alarm is not None and alarm < first_pulse)
        after = span(table, first_pulse + 10e-9, ends_at(table))
        held = alarm is not None and float(table["alarm_level"][span(table, alarm, ends_at(table))].min()) > 0.5
        ready_high = float(table["ready_level"][after].max()) > 0.5
        pd_high = float(table["pd_level"][after].max()) > 0.5
        scenario.figure(f"{len(pulses)} PD pulses, ALARM " + ("held" if held else "dropped")
                        + ", READY " + ("rose" if ready_high else "low") + " after them")
        scenario.check("PD pulses applied", pd_high)
        scenario.check("ALARM held", held)
        scenario.check("READY low", not ready_high)
        return scenario
    return evaluate


def band_while_ready(scenario, table, steps, start=T_PD):
    """V_AES in band at every instant with READY high, except within EXCUSED_WINDOWS after each load
    step, where READY cannot know yet; and READY back within RECOVERY_LIMIT of each step."""
    time = table["time"]
    excused = np.zeros(time.size, dtype=bool)
    for step in steps:
        excused |= (time >= step) & (time < step + EXCUSED_WINDOWS * WINDOW)
    counted = (time >= start) & (table["ready_level"] > 0.5) & ~excused
    if counted.any():
        low, high = float(table["rail"][counted].min()), float(table["rail"][counted].max())
        scenario.figure(f"V_AES {low:.3f} to {high:.3f} V with READY high")
        scenario.check("V_AES in band with READY", VAES_BAND[0] <= low and high <= VAES_BAND[1])
    else:
        scenario.figure("READY never high")
        scenario.check("V_AES in band with READY", False)
    for index, step in enumerate(steps):
        low = np.nonzero((table["time"] >= step) & (table["ready_level"] < 0.5))[0]
        if low.size == 0:
            # READY never fell: the step left V_AES in band
            recovered = step
        else:
            recovered = first_rise(table, "ready_level", float(table["time"][low[0]]))
        scenario.figure(f"READY back {(recovered - step) * 1e6:.1f} us after step {index + 1}" if recovered is not None
                        else f"READY not back after step {index + 1}")
        scenario.check(f"recovery {index + 1}", recovered is not None and recovered - step <= RECOVERY_LIMIT)


def evaluate_load_stop(stop_start, stop_end):
    def evaluate(table):
        scenario = Scenario("load_stop")
        settled_before(scenario, table, stop_start)
        alarm = first_rise(table, "alarm_level", T_PD)
        before = round(value_at(table, "code", stop_start))
        during = span(table, stop_start, stop_end)
        lowest = int(np.round(table["code"][during]).min())
        restart = round(value_at(table, "code", stop_end))
        later = span(table, stop_end, ends_at(table))
        scenario.figure(f"code {before} before the stop, {restart} at the restart")
        scenario.figure(f"V_AES up to {table['rail'][during].max():.3f} V stopped, "
                        f"down to {table['rail'][later].min():.3f} V after")
        scenario.figure("ALARM " + (f"at {alarm * 1e6:.2f} us" if alarm else "never"))
        scenario.check("no ALARM", alarm is None)
        scenario.check("code steps down", lowest < before and restart < before)
        band_while_ready(scenario, table, [stop_start, stop_end], start=stop_start)
        return scenario
    return evaluate


# Knee

def knee_supply(run, parameters, vdd, vref):
    """model.py's knee sweep in a folder of its own; where the sweep stays above the limit, its
    lowest supply is returned as a bound, marked as not found."""
    folder = os.path.join(run, "knee")
    os.makedirs(folder, exist_ok=True)
    knee, sweep = model.knee_sweep(folder, parameters, vdd, vref, model.loop_target(parameters, vref))
    if knee is None:
        return (sweep[-1][0], False), sweep
    return (knee, True), sweep


def bleed_frequency(parameters, rail):
    return parameters["bleed_freq"] * float(model.above(rail, model.RING_SUPPLY, parameters["bleed_ring_threshold"],
                                                        parameters["bleed_ring_exponent"]))


def reference_frequency(parameters, vref):
    return parameters["ref_freq"] * float(model.above(vref, model.RING_SUPPLY, parameters["ref_ring_threshold"],
                                                      parameters["ref_ring_exponent"]))


# Main flow

def scenarios(parameters, vref):
    """(run name, deck, end time, evaluations) of every run; the ramp's evaluation waits for the knee."""
    settled = T_EVENT + (TRACK_WINDOWS + 0.2) * WINDOW
    nominal = [(0, VDD_NOMINAL)]
    low_step = [(0, VDD_NOMINAL), (T_EVENT, VDD_NOMINAL), (T_EVENT + 100e-9, VDD_STEP_LOW)]
    ramp_end = T_EVENT + 20e-6
    ramp = [(0, VDD_NOMINAL), (T_EVENT, VDD_NOMINAL), (ramp_end, VDD_NOMINAL - RAMP_RATE * (ramp_end - T_EVENT))]
    ref_lost = [(0, vref), (T_EVENT, vref), (T_EVENT + 10e-9, 0)]

    # The watchdog trips when the active bleed counter reaches its edge limit at the bleed rate of
    # the lowest V_AES seen. That counter started up to a window before CLK changed.
    def clock_limit(rail):
        return WATCHDOG_EDGES / bleed_frequency(parameters, rail) + WINDOW

    clock_end = T_CLOCK + clock_limit(VAES_BAND[0]) + 0.5e-6

    # PD pulses once ALARM is due after the step, then one whole wake-up into the low supply
    pulse_start = T_EVENT + STEP_LIMIT + 0.5e-6
    pulses = [(pulse_start, 0.5e-6), (pulse_start + 1.5e-6, 0.5e-6)]
    pd_points = [(0, LEVEL), (T_PD, LEVEL), (T_PD + 2e-9, 0)]
    for begin, width in pulses:
        pd_points += [(begin, 0), (begin + 2e-9, LEVEL), (begin + width, LEVEL), (begin + width + 2e-9, 0)]
    pulses_end = pulses[-1][0] + pulses[-1][1] + WAKE_LIMIT + 0.5e-6

    load_stop = (T_LOAD_STOP, T_LOAD_STOP + LOAD_STOP_WINDOWS * WINDOW)
    load_end = load_stop[1] + RECOVERY_LIMIT + 0.5 * WINDOW

    # The tracking checks read the wake-up run at 1.20 V, whose stimulus is theirs.
    plan = [
        ("wake_1v20", "wake-up at 1.20 V", settled, dict(vdd_points=nominal),
         [evaluate_wake("wake_1v20"), evaluate_tracking]),
        ("quiet_1v14", "wake-up at 1.14 V", settled, dict(vdd_points=[(0, VDD_RANGE[0])]),
         [evaluate_wake("quiet_1v14")]),
        ("quiet_1v32", "wake-up at 1.32 V", settled, dict(vdd_points=[(0, VDD_RANGE[1])]),
         [evaluate_wake("quiet_1v32")]),
        ("vdd_step", "VDD step to 0.85 V", T_EVENT + STEP_LIMIT + 0.5e-6,
         dict(vdd_points=low_step, stop_on_alarm=True), [evaluate_step]),
        ("vdd_ramp", "VDD falling 20 mV per window", ramp_end,
         dict(vdd_points=ramp, stop_on_alarm=True), ["ramp"]),
        ("vref_lost", "VREF lost", T_EVENT + REF_LOST_LIMIT + 1e-6,
         dict(vdd_points=nominal, vref_points=ref_lost, stop_on_alarm=True),
         [evaluate_alarm("vref_lost", REF_LOST_LIMIT, T_EVENT)]),
        ("clock_slow", "CLK slowed to a quarter", clock_end,
         dict(vdd_points=nominal, clock="slow", stop_on_alarm=True),
         [evaluate_alarm("clock_slow", clock_limit, T_CLOCK)]),
        ("clock_stop", "CLK stopped", clock_end,
         dict(vdd_points=nominal, clock="stop", stop_on_alarm=True),
         [evaluate_alarm("clock_stop", clock_limit, T_CLOCK)]),
        ("pd_while_alarmed", "PD pulses while alarmed", pulses_end,
         dict(vdd_points=low_step, pd_points=pd_points), [evaluate_pd_pulses(pulses)]),
        ("load_stop", "load clock stopped", load_end,
         dict(vdd_points=nominal, load_stop=load_stop), [evaluate_load_stop(*load_stop)]),
    ]
    return [(name, functools.partial(cosim_deck, parameters, title, end, vref=vref, **stimulus), end, evaluations)
            for name, title, end, stimulus, evaluations in plan]


def known_misses():
    """bench/ctrl_bench_misses.txt: "scenario: check" then the reason, one a line."""
    path = os.path.join(ROOT, "bench", "ctrl_bench_misses.txt")
    misses = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            key, separator, reason = line.partition(" -- ")
            if not separator or not reason.strip():
                raise BenchError(f"{path}, line {number}: write 'scenario: check -- reason'")
            misses[key.strip()] = reason.strip()
    return misses


def main():
    run, vdd, vref = model.environment()
    misses = known_misses()
    check_cosim()
    parameters = model.fit_parameters(run, vdd, vref)
    runs = scenarios(parameters, vref)
    errors = []
    results = []
    for name, deck, stop_time, evaluations in runs:
        try:
            table, seconds, note = simulate_steps(run, name, deck, stop_time)
            if note:
                print(f"# {note}")
            results.append((name, table, seconds, evaluations))
        except (BenchError, model.BenchError) as error:
            errors.append(str(error))
    try:
        knee, sweep = knee_supply(run, parameters, vdd, vref)
    except (BenchError, model.BenchError) as error:
        errors.append(str(error))
        knee, sweep = None, []

    for supply, code, atten_db, _ in sweep:
        print(f"# knee sweep: VDD {supply:.3f} V, code {code}, attenuation {atten_db:.2f} dB")
    print(f"# loop target V_AES {model.loop_target(parameters, vref):.4f} V, "
          f"reference ring {reference_frequency(parameters, vref) / 1e6:.2f} MHz")

    lines = []
    failures = 0
    missed = 0
    checks = 0
    for name, table, seconds, evaluations in results:
        print(f"# CPU {name}: {seconds:.1f} s over {ends_at(table) * 1e6:.2f} us")
        for evaluation in evaluations:
            scenario = (evaluate_ramp(knee) if evaluation == "ramp" else evaluation)(table)
            lines.append(scenario.line())
            checks += len(scenario.checks)
            for label, passed in scenario.checks:
                key = f"{scenario.name}: {label}"
                if passed and key in misses:
                    lines.append(f"# listed miss passed, take it off the list: {key}")
                elif not passed and key in misses:
                    lines.append(f"known miss {key}: {misses[key]}")
                    missed += 1
                elif not passed:
                    failures += 1
    for line in lines:
        print(line)
    return finish("ctrl_bench", errors, [("checks", checks), ("known_misses", missed), ("failures", failures)])


def finish(tag, errors, figures):
    """The CPU time of every run, then the errors and exit 1, or the figures and exit 0."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if errors:
        for error in errors:
            print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.BenchError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        sys.exit(1)
