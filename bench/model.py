#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model at one corner and hold it against the extracted core."""

import math
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = f"{ROOT}/build/model/haulshield.osdi"
LEAVES = ["hs_bias_top", "hs_bias_casc", "hs_vaes_cap", "hs_lshift"]

LOAD_PERIOD = 50e-9
LOAD_FREQ = 1.0 / LOAD_PERIOD
LOAD_AVERAGE = 250e-6
WINDOW = (0.10e-6, 0.55e-6)
LOAD_PHASES = (5e-9, 30e-9)
LOAD_RAIL = 0.74
RING_SUPPLY = 0.74
SMOOTHING = 0.01
KNEE_LIMIT_DB = 20.0
CHAR_CODES = [9, 25, 65]
AC_RAILS = [round(0.60 + 0.02 * k, 2) for k in range(14)]


CPU_SECONDS = {}


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


# Run folder and corner

def environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            fail(f"{name} is not set; run this bench through signoff")
    for path in [OSDI, STDCELL] + [f"{ROOT}/build/xschem/{leaf}.spice" for leaf in LEAVES]:
        if not os.path.isfile(path):
            fail(f"{path} is missing; run make first")
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF"):
        if not os.environ.get(name):
            fail(f"{name} is not set; the corner must give the supply and the reference")
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    return run, vdd, vref


def copy(source, target):
    with open(source) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write(text)


def simulate(run, name, text, outputs):
    """Run one deck on one thread; every file in outputs must come back."""
    deck = os.path.join(run, name + ".sp")
    log = os.path.join(run, name + ".log")
    for output in outputs:
        path = os.path.join(run, output)
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=run)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(log) as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower() or "no convergence" in line.lower()]
    if status != 0 or errors:
        fail(f"ngspice failed on {name}.sp (exit {status}): {errors[:3]}; see {log}")
    tables = {}
    for output in outputs:
        path = os.path.join(run, output)
        if not os.path.isfile(path):
            fail(f"{name}.sp wrote no {output}; see {log}")
        tables[output] = read_table(path)
    return tables


def read_table(path):
    """wrdata with wr_vecnames and wr_singlescale: a header line, then numeric columns."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        fail(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        fail(f"{path} has an unreadable line: {error}")
    if data.shape[1] != len(names):
        fail(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


# Shared deck parts

def code_sources(units_expr, half_expr, supply_node):
    lines = [f"Een{k} en{k} 0 {supply_node} 0 {{({k} < {units_expr}) ? 1 : 0}}" for k in range(32)]
    lines.append(f"Een32 en32 0 {supply_node} 0 {{{half_expr}}}")
    return "\n".join(lines)


def enables():
    return " ".join(f"en{k}" for k in range(33))


def circuit_header(title):
    includes = "\n".join(f".include {ROOT}/build/xschem/{leaf}.spice" for leaf in LEAVES)
    return f"""{title}
.include header.spice
.include cells.spice
.include {STDCELL}
{includes}
"""


def load_source(node, phase):
    """An inverter bank's current: triangular pulses of 12.5 pC at 0.74 V every 50 ns, starting at
    phase, scaled by the rail. The shape starts at its average so that the operating point sees
    the average load, and falls to zero within the first nanosecond."""
    peak = 2 * LOAD_AVERAGE * LOAD_PERIOD / 3e-9
    points = [(0, 1.0), (1e-9, 0.0)]
    for period in range(int(math.ceil(WINDOW[1] / LOAD_PERIOD)) + 1):
        offset = phase + period * LOAD_PERIOD
        points += [(offset, 0.0), (offset + 1.5e-9, peak / LOAD_AVERAGE), (offset + 3e-9, 0.0)]
    text = "\n+ ".join(f"{t:.6e} {value:.6e}" for t, value in points)
    return f"""Ishape 0 load_shape PWL(
+ {text})
Rshape load_shape 0 1
Bload {node} 0 I={LOAD_AVERAGE:g}*v(load_shape)*v({node})/{LOAD_RAIL}"""


def supply_network():
    return """Vsup sup 0 {vsupply}
Rsup sup vdd_l 0.5
Lsup vdd_l vdd 0.5n"""


def shifters(supply):
    """The three level shifters and clock buffers that the counted rings drive in the macro."""
    rings = ("bleed", "ref", "div")
    return "\n".join([f"Xls_{ring} {supply} 0 out_{ring} outb_{ring} ls_{ring} hs_lshift" for ring in rings]
                     + [f"Xbuf_{ring} ck_{ring} ls_{ring} {supply} 0 sg13g2_buf_1" for ring in rings])


# Characterization decks

def slices_deck(resting):
    loops = []
    for code in sorted(set(CHAR_CODES) | {resting}):
        rails = "" if code != resting else "\n".join(f"""alter vaes dc={rail}
ac lin 1 20meg 20meg
let ypin_re = real(i(vdd))
let ypin_im = imag(i(vdd))
wrdata ac20_{code}_{index}.txt ypin_re ypin_im""" for index, rail in enumerate(AC_RAILS))
        loops.append(f"""alterparam units={code // 2}
alterparam half={code % 2}
reset
dc vaes 0.3 1.0 0.02 vdd 0.8 1.32 0.04
let iarray = i(vaes)
let vsupply = v(vdd)
let vrail = v(vaes)
let vcascode = v(vbc)
wrdata dc_{code}.txt vsupply vrail iarray vcascode
ac dec 10 20k 200meg
let ypin_re = real(i(vdd))
let ypin_im = imag(i(vdd))
let yself_re = -real(i(vaes))
let yself_im = -imag(i(vaes))
let ycap_im = -imag(i(vcap))
wrdata ac_{code}.txt ypin_re ypin_im yself_re yself_im ycap_im
{rails}
alter vaes dc=0.74""")
    loop_text = "\n".join(loops)
    return circuit_header("Haulshield model bench: slice array with its biases, DC and AC") + f"""
.param units=12 half=1
Vdd vdd 0 {{vdd}}
Epdb pdb 0 vdd 0 1
{code_sources("units", "half", "vdd")}
Xbias_top vdd 0 pdb vbp hs_bias_top
Xbias_casc vdd 0 pdb vbc hs_bias_casc
Xslices vdd 0 vbp vbc pdb vaes {enables()} hs_slices
Vaes vaes 0 dc 0.74 ac 1
Vcap vcap 0 dc 0.74 ac 1
Xcap vcap 0 hs_vaes_cap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{loop_text}
.endc
.end
"""


RING_SETS = [(0.64, 0.88), (0.72, 1.02), (0.80, 1.16), (0.88, 1.30)]


def rings_deck():
    loops = []
    for index, (rail, supply) in enumerate(RING_SETS):
        loops.append(f"""alterparam rail={rail}
alterparam vdda_set={supply}
reset
tran 0.1n 360n 0 0.5n
let ck_bleed_v = v(ck_bleed)
let ck_ref_v = v(ck_ref)
let ck_div_v = v(ck_div)
let vdiv_v = v(xsense.vdiv)
let vref_v = v(vref)
let vdda_v = v(vdda)
let ibleed = -i(vaes)
let iref = -i(vrefs)
let ishift = -i(vshift)
wrdata rings_{index}.txt ck_bleed_v ck_ref_v ck_div_v vdiv_v vref_v vdda_v ibleed iref ishift""")
    loop_text = "\n".join(loops)
    return circuit_header("Haulshield model bench: ring frequencies and bleed current of the sensing core") + f"""
.param rail=0.74 vdda_set=1.2
Vaes vaes 0 {{rail}}
Vrefs ref_source 0 {{rail}}
Rref ref_source vref 1k
Vdda vdda 0 {{vdda_set}}
* level shifters and buffers on their own source, to read their charge per ring cycle
Vshift vshift 0 {{vdda_set}}
Vrun run_source 0 pwl(0 0 2n 0 2.2n {{vdda_set}})
Rrun run_source run 1k
Xsense vdda 0 vaes vref run out_bleed outb_bleed out_ref outb_ref out_div outb_div hs_sense
{shifters("vshift")}
Cck_bleed ck_bleed 0 3f
Cck_ref ck_ref 0 3f
Cck_div ck_div 0 3f
* the divider settles with about 90 ns, so it starts near its loaded value
.ic v(xsense.vdiv)={{0.7692*vdda_set-0.020}} v(vref)={{rail}}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ck_bleed) v(ck_ref) v(ck_div) v(xsense.vdiv) v(vref) v(vdda) i(vaes) i(vrefs) i(vshift)
{loop_text}
.endc
.end
"""


def core_deck(vdd, vref, settle_code, vaes_start, phase, name):
    return circuit_header("Haulshield model bench: extracted core at a fixed code under the bench load") + f"""
.param vsupply={vdd} vref_set={vref}
{supply_network()}
Epdb pdb 0 vdd 0 1
{code_sources(settle_code // 2, settle_code % 2, "vdd")}
Xbias_top vdd 0 pdb vbp hs_bias_top
Xbias_casc vdd 0 pdb vbc hs_bias_casc
Xslices vdd 0 vbp vbc pdb vaes {enables()} hs_slices
Xcap vaes 0 hs_vaes_cap

* sensing core with its level shifters, rings started just after the operating point
Vrefs ref_source 0 {{vref_set}}
Rref ref_source vref 1k
Vrun run_source 0 pwl(0 0 1n 0 1.2n {{vsupply}})
Rrun run_source run 1k
Xsense vdd 0 vaes vref run out_bleed outb_bleed out_ref outb_ref out_div outb_div hs_sense
{shifters("vdd")}
Cck_bleed ck_bleed 0 3f
Cck_ref ck_ref 0 3f
Cck_div ck_div 0 3f

* bench load
Vmload vaes load 0
{load_source("load", phase)}

* The 20 MHz pin current is about 60 dB below its DC value, which reltol=1e-3 leaves to solver
* noise, so both the core and the model run at 1e-4.
.option reltol=1e-4

* V_AES starts where the fitted model rests at this code, the divider near its loaded value
.ic v(vaes)={vaes_start:.6f} v(xsense.vdiv)={{0.7692*vsupply-0.020}} v(vref)={{vref_set}}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vsup) i(vmload) v(vaes)
tran 0.5n {WINDOW[1] * 1e9:.1f}n 0 0.5n
let ipin = -i(vsup)
let iload = i(vmload)
let vrail = v(vaes)
wrdata {name} ipin iload vrail
.endc
.end
"""


# Model decks

def model_card(parameters):
    body = "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())
    return f".model hs_model haulshield\n{body}"


def model_netlist(parameters, code_value, load_lines, hold=None):
    # V_AES held in DC only: 1 mH is about 126 kohm at 20 MHz, against 27 ohm of the capacitor
    hold_lines = f"Vhold hold 0 {hold:.4f}\nLhold hold vaes 1m" if hold is not None else ""
    return f"""{supply_network()}
{hold_lines}
Vrefs ref_source 0 {{vref_set}}
Rref ref_source vref 1k
Vcode ncode 0 {code_value}
Nmacro vdd 0 vaes vref ncode ck_bleed ck_ref ck_div hs_model
{model_card(parameters)}
Vmload vaes load 0
{load_lines}
"""


def model_codes_deck(parameters, vref, supplies, hold):
    """V_AES against code with V_AES free, or the current that the hold supplies with it held."""
    loops = []
    for index, supply in enumerate(supplies):
        loops.append(f"""alterparam vsupply={supply:.4f}
reset
dc vcode 0 65 1
let vrail = v(vaes)
let ihold = {"-i(vhold)" if hold is not None else "0*v(vaes)"}
wrdata codes_{index}.txt vrail ihold""")
    return f"""Haulshield model: V_AES against code at each supply, average load
.param vsupply=1.2 vref_set={vref}
{model_netlist(parameters, 25, f"Bload load 0 I={LOAD_AVERAGE:g}*v(load)/{LOAD_RAIL}", hold)}
.control
pre_osdi {OSDI}
set num_threads=1
set wr_vecnames
set wr_singlescale
{chr(10).join(loops)}
.endc
.end
"""


def model_tran_deck(parameters, vref, cases, phase, hold=None, first=0, reltol="1e-4"):
    loops = []
    for index, (supply, code) in enumerate(cases):
        loops.append(f"""alterparam vsupply={supply:.4f}
alterparam code_set={code}
reset
tran 0.5n {WINDOW[1] * 1e9:.1f}n 0 0.5n
let ipin = -i(vsup)
let iload = i(vmload)
let vrail = v(vaes)
wrdata tran_{index + first}_{int(round(phase * 1e9))}.txt ipin iload vrail
destroy all""")
    return f"""Haulshield model: the bench load at fixed codes
.option reltol={reltol}
.param vsupply=1.2 vref_set={vref} code_set=25
{model_netlist(parameters, "{code_set}", load_source("load", phase), hold)}
.control
pre_osdi {OSDI}
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vsup) i(vmload) v(vaes)
{chr(10).join(loops)}
.endc
.end
"""


# Fitting

def soft_positive(x, s=SMOOTHING):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40 * s, x, s * np.log1p(np.exp(np.minimum(x, 40 * s) / s)))


def above(v, v_ref, threshold, exponent):
    return (soft_positive(v - threshold) / soft_positive(v_ref - threshold)) ** exponent


def array_current(theta, code, supply, headroom, vdd_fit):
    unit_current, offset, exponent, lam, knee, knee_slope, shape = theta
    unit_now = unit_current * above(supply, vdd_fit, offset, exponent)
    knee_now = np.maximum(knee + knee_slope * (supply - vdd_fit), 0.01)
    x = headroom / knee_now
    saturation = x / (1 + np.abs(x) ** shape) ** (1 / shape)
    return 0.5 * code * unit_now * saturation * (1 + lam * headroom)


def levenberg_marquardt(residual, theta, lower, upper, iterations=200):
    theta = np.array(theta, dtype=float)
    damping = 1e-3
    current = residual(theta)
    cost = float(current @ current)
    for _ in range(iterations):
        jacobian = np.empty((current.size, theta.size))
        for k in range(theta.size):
            step = 1e-6 * max(abs(theta[k]), 1e-3)
            shifted = theta.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        while damping < 1e12:
            matrix = normal + damping * np.diag(np.diag(normal) + 1e-30)
            trial = np.clip(theta - np.linalg.solve(matrix, gradient), lower, upper)
            trial_residual = residual(trial)
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                theta, current, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    return theta, cost


def fit_slices(tables, vdd_fit, swept):
    codes, supplies, headrooms, currents = [], [], [], []
    conductance_points = []
    for code in swept:
        table = tables[f"dc_{code}.txt"]
        supply = table["vsupply"]
        headroom = supply - table["vrail"]
        keep = (headroom > 0.02) & (headroom < 0.75)
        codes.append(np.full(keep.sum(), code))
        supplies.append(supply[keep])
        headrooms.append(headroom[keep])
        currents.append(table["iarray"][keep])

        # output conductance between neighbouring points of one supply
        same = np.isclose(supply[1:], supply[:-1]) & keep[1:] & keep[:-1]
        index = np.nonzero(same)[0]
        slope = (table["iarray"][index] - table["iarray"][index + 1]) / (headroom[index] - headroom[index + 1])
        conductance_points.append((np.full(index.size, code), supply[index],
                                   0.5 * (headroom[index] + headroom[index + 1]), slope))
    code = np.concatenate(codes)
    supply = np.concatenate(supplies)
    headroom = np.concatenate(headrooms)
    current = np.concatenate(currents)
    if current.size < 100 or not np.all(np.isfinite(current)):
        fail("the slice array's DC sweep gave too few or bad points")
    scale = np.maximum(np.abs(current), 0.05 * np.abs(current).max())
    g_code, g_supply, g_headroom, g_measured = (np.concatenate(parts) for parts in zip(*conductance_points))
    g_scale = np.abs(g_measured) + 1e-6 * 0.5 * g_code
    step = 1e-4

    def residual(theta):
        fitted = array_current(theta, code, supply, headroom, vdd_fit)
        g_fitted = (array_current(theta, g_code, g_supply, g_headroom + step, vdd_fit)
                    - array_current(theta, g_code, g_supply, g_headroom - step, vdd_fit)) / (2 * step)
        return np.concatenate([(fitted - current) / scale, 0.2 * (g_fitted - g_measured) / g_scale])

    saturated = (headroom > 0.4) & (np.abs(supply - vdd_fit) < 0.03)
    guess_unit = np.median(current[saturated] / (0.5 * code[saturated])) if saturated.any() else 20e-6
    start = [guess_unit, 0.5, 2.0, 0.05, 0.12, 0.1, 2.0]
    lower = [1e-7, -1.0, 0.3, 0.0, 0.01, -1.0, 0.6]
    upper = [1e-3, 1.0, 6.0, 3.0, 0.6, 1.0, 12.0]
    theta, _ = levenberg_marquardt(residual, start, lower, upper)
    current_error = (array_current(theta, code, supply, headroom, vdd_fit) - current) / scale
    return theta, math.sqrt(float(np.mean(current_error ** 2)))


def fit_power_law(supply, value, reference=RING_SUPPLY):
    """value = value_ref * above(supply, reference, threshold, exponent), by a threshold grid."""
    supply = np.asarray(supply)
    value = np.asarray(value)
    if np.any(value <= 0):
        fail("a ring or bleed figure is not positive")
    best = None
    for threshold in np.arange(0.0, supply.min() - 0.05, 0.002):
        x = np.log(soft_positive(supply - threshold) / soft_positive(reference - threshold))
        design = np.column_stack([np.ones_like(x), x])
        solution, *_ = np.linalg.lstsq(design, np.log(value), rcond=None)
        error = float(np.sum((design @ solution - np.log(value)) ** 2))
        if best is None or error < best[0]:
            best = (error, threshold, solution)
    error, threshold, (log_scale, exponent) = best
    return math.exp(log_scale), threshold, exponent, math.sqrt(error / value.size)


def rising_edges(time, signal, level):
    above_level = signal > level
    index = np.nonzero(~above_level[:-1] & above_level[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_average(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(signal[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def ring_figures(tables):
    rows = []
    for index in range(len(RING_SETS)):
        table = tables[f"rings_{index}.txt"]
        time = table["time"]
        half = 0.5 * np.median(table["vdda_v"])
        frequencies = {}
        spans = {}
        for ring in ("bleed", "ref", "div"):
            edges = rising_edges(time, table[f"ck_{ring}_v"], half)
            edges = edges[edges > 100e-9]
            if edges.size < 4:
                fail(f"the {ring} ring made {edges.size} edges after 100 ns in ring set {index}")
            frequencies[ring] = (edges.size - 1) / (edges[-1] - edges[0])
            spans[ring] = (edges[0], edges[-1])
        start, stop = spans["bleed"]
        rows.append({
            "rail": RING_SETS[index][0],
            "vref": window_average(time, table["vref_v"], *spans["ref"]),
            "vdiv": window_average(time, table["vdiv_v"], *spans["div"]),
            "vdda": window_average(time, table["vdda_v"], *spans["div"]),
            "ibleed": window_average(time, table["ibleed"], start, stop),
            "iref": window_average(time, table["iref"], *spans["ref"]),
            "ishift": window_average(time, table["ishift"], min(span[0] for span in spans.values()),
                                     max(span[1] for span in spans.values())),
            "f_bleed": frequencies["bleed"],
            "f_ref": frequencies["ref"],
            "f_div": frequencies["div"],
        })
    return rows


def fit_coupling(tables, theta, vdd_fit, resting, vaes_rest):
    """Array output admittance from the AC sweeps: the DC model's conductance plus a high-passed
    conductance and a capacitance. The corner comes from the frequency sweeps at 0.74 V."""
    omega_target = 2 * math.pi * LOAD_FREQ
    data = []
    for code in CHAR_CODES:
        table = tables[f"ac_{code}.txt"]
        frequency = table["frequency"]
        ypin = table["ypin_re"] + 1j * table["ypin_im"]
        headroom = vdd_fit - 0.74
        step = 1e-5
        g_dc = (array_current(theta, code, vdd_fit, headroom + step, vdd_fit)
                - array_current(theta, code, vdd_fit, headroom - step, vdd_fit)) / (2 * step)
        data.append((code, frequency, ypin, float(g_dc), table))
    best = None
    for corner in np.logspace(4, 8, 161):
        error = 0.0
        solutions = []
        for code, frequency, ypin, g_dc, _ in data:
            s = 1j * frequency / corner
            columns = np.column_stack([s / (1 + s), 1j * 2 * math.pi * frequency])
            weight = 1.0 / np.maximum(np.abs(ypin), 1e-9)
            weight = weight * np.where(np.isclose(frequency, LOAD_FREQ, rtol=1e-3), 10.0, 1.0)
            target = (ypin - g_dc) * weight
            matrix = np.vstack([(columns * weight[:, None]).real, (columns * weight[:, None]).imag])
            vector = np.concatenate([target.real, target.imag])
            solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
            error += float(np.sum((matrix @ solution - vector) ** 2))
            solutions.append(solution)
        if best is None or error < best[0]:
            best = (error, corner, solutions)
    corner = best[1]

    # VBC against VDD, from the DC sweeps
    table = tables[f"dc_{CHAR_CODES[0]}.txt"]
    vbc_share, vbc_offset = np.polyfit(table["vsupply"], table["vcascode"], 1)

    # At 20 MHz the coupling grows as V_AES nears the cascode's saturation limit above VBC, so
    # both terms have a part that follows a logistic step in the cascode margin. It is fitted at
    # the resting code and scaled to other codes by their admittance at 0.74 V.
    def coupling_target(code, ypin, rail):
        headroom = vdd_fit - rail
        g_dc = (array_current(theta, code, vdd_fit, headroom + 1e-5, vdd_fit)
                - array_current(theta, code, vdd_fit, headroom - 1e-5, vdd_fit)) / 2e-5
        return ypin - g_dc

    hp = (1j * LOAD_FREQ / corner) / (1 + 1j * LOAD_FREQ / corner)
    targets = []
    for index, rail in enumerate(AC_RAILS):
        table = tables[f"ac20_{resting}_{index}.txt"]
        targets.append(coupling_target(resting, table["ypin_re"][0] + 1j * table["ypin_im"][0], rail))
    targets = np.array(targets)
    margin = np.array(AC_RAILS) - (vbc_share * vdd_fit + vbc_offset)
    # weighted towards where the load puts V_AES at the resting code
    weights = (0.2 + np.exp(-((np.array(AC_RAILS) - vaes_rest) / 0.04) ** 2)) / np.abs(targets)
    best = None
    for margin_mid in np.arange(-0.1, 0.5, 0.0025):
        for margin_width in np.geomspace(0.005, 0.1, 25):
            step = 1 / (1 + np.exp(-(margin - margin_mid) / margin_width))
            basis = np.column_stack([np.ones_like(step), step])
            columns = np.hstack([hp * basis, 1j * omega_target * basis]) * weights[:, None]
            matrix = np.vstack([columns.real, columns.imag])
            vector = np.concatenate([(targets * weights).real, (targets * weights).imag])
            solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
            error = float(np.sum((matrix @ solution - vector) ** 2))
            if best is None or error < best[0]:
                best = (error, margin_mid, margin_width, solution)
    coupling_error, margin_mid, margin_width, solution = best

    # code scaling at 0.74 V
    step = 1 / (1 + np.exp(-(0.74 - vbc_share * vdd_fit - vbc_offset - margin_mid) / margin_width))
    reference = hp * (solution[0] + solution[1] * step) + 1j * omega_target * (solution[2] + solution[3] * step)
    numerator = 0.0
    denominator = 0.0
    for code in CHAR_CODES:
        table = tables[f"ac_{code}.txt"]
        index = int(np.argmin(np.abs(table["frequency"] - LOAD_FREQ)))
        measured = coupling_target(code, table["ypin_re"][index] + 1j * table["ypin_im"][index], 0.74)
        offset = 0.5 * (code - resting)
        numerator += offset * float(np.real(np.conj(reference) * (measured - reference)))
        denominator += offset ** 2 * abs(reference) ** 2
    unit_slope = numerator / denominator if denominator > 0 else 0.0

    # measured admittances at 20 MHz, for the report and the V_AES capacitance
    at_target = {}
    c_extra = []
    for code, frequency, ypin, g_dc, table in data:
        index = int(np.argmin(np.abs(frequency - LOAD_FREQ)))
        if abs(frequency[index] - LOAD_FREQ) > 1e-3 * LOAD_FREQ:
            fail("the AC sweep has no 20 MHz point")
        yself = table["yself_re"][index] + 1j * table["yself_im"][index]
        at_target[code] = ypin[index]
        c_extra.append((yself - ypin[index]).imag / omega_target)
        c_cap = table["ycap_im"][index] / omega_target
    names = ["couple_g_fixed", "couple_g_margin", "couple_c_fixed", "couple_c_margin"]
    fitted = {name: float(value) for name, value in zip(names, solution)}
    fitted.update({
        "couple_rest_slices": 0.5 * resting, "couple_unit_slope": float(unit_slope),
        "couple_corner": float(corner), "vbc_share": float(vbc_share), "vbc_offset": float(vbc_offset),
        "margin_mid": float(margin_mid), "margin_width": float(margin_width),
        "c_aes": float(c_cap + np.mean(c_extra)),
    })
    return fitted, at_target, math.sqrt(coupling_error / targets.size)


def resting_rail(theta, code, vdd, bleed):
    """V_AES where the fitted array carries the rated load and the bleed, by bisection."""
    low, high = 0.3, vdd - 0.005
    for _ in range(60):
        middle = 0.5 * (low + high)
        surplus = (float(array_current(theta, code, vdd, vdd - middle, vdd))
                   - LOAD_AVERAGE * middle / LOAD_RAIL - bleed(middle))
        if surplus > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def components(table):
    """Load and pin currents at 20 MHz, Hann-windowed over whole load periods, and mean V_AES."""
    time = table["time"]
    keep = (time >= WINDOW[0] - 1e-12) & (time <= WINDOW[1] + 1e-12)
    time = time[keep]
    if time.size < 200 or time[-1] < WINDOW[1] * 0.999:
        fail("a transient ended before its measurement window")
    span = WINDOW[1] - WINDOW[0]
    weight = 0.5 * (1 - np.cos(2 * math.pi * (time - WINDOW[0]) / span))
    phasor = weight * np.exp(-2j * math.pi * LOAD_FREQ * time)
    load = np.trapezoid(table["iload"][keep] * phasor, time)
    pin = np.trapezoid(table["ipin"][keep] * phasor, time)
    return load, pin, float(np.mean(table["vrail"][keep]))


def attenuation(first, second):
    """The load's two phases are half a period apart, so the difference of the two runs keeps
    the pin current that follows the load and cancels what the rings put near 20 MHz."""
    load_a, pin_a, vaes_a = components(first)
    load_b, pin_b, vaes_b = components(second)
    load = load_a - load_b
    pin = pin_a - pin_b
    if abs(load) == 0 or abs(pin) == 0:
        fail("a 20 MHz component came out as zero")
    return 20 * math.log10(abs(load) / abs(pin)), 0.5 * (vaes_a + vaes_b)


# Main flow

def resting_code(vdd):
    """The lowest code at which the whole macro rests at each corner's supply (the edges bench).
    It is fixed rather than found from the fit, so that a fault that moves the slice current
    moves V_AES and the attenuation instead of the code."""
    if vdd < 1.17:
        return 51
    if vdd > 1.26:
        return 14
    return 25


def fit_parameters(run, vdd, vref):
    """Characterize the blocks at this corner and fit the model; prints the fit's quality and
    returns the model's parameters."""
    copy(os.environ["SIGNOFF_HEADER"], os.path.join(run, "header.spice"))
    copy(os.environ["SIGNOFF_NETLIST"], os.path.join(run, "cells.spice"))

    # block characterization
    settle_code = resting_code(vdd)
    swept = sorted(set(CHAR_CODES) | {settle_code})
    slices = simulate(run, "slices", slices_deck(settle_code),
                      [f"dc_{code}.txt" for code in swept] + [f"ac_{code}.txt" for code in swept]
                      + [f"ac20_{settle_code}_{index}.txt" for index in range(len(AC_RAILS))])
    rings = simulate(run, "rings", rings_deck(), [f"rings_{index}.txt" for index in range(len(RING_SETS))])

    # fit
    theta, slice_rms = fit_slices(slices, vdd, swept)
    ring_rows = ring_figures(rings)
    rails = [row["rail"] for row in ring_rows]
    bleed_current, bleed_threshold, bleed_exponent, bleed_rms = fit_power_law(rails, [row["ibleed"] for row in ring_rows])
    vaes_rest = resting_rail(theta, settle_code, vdd,
                             lambda v: bleed_current * float(above(v, RING_SUPPLY, bleed_threshold, bleed_exponent)))
    coupling, admittance, coupling_rms = fit_coupling(slices, theta, vdd, settle_code, vaes_rest)
    bleed_freq, bleed_ring_threshold, bleed_ring_exponent, _ = fit_power_law(rails, [row["f_bleed"] for row in ring_rows])
    ref_freq, ref_ring_threshold, ref_ring_exponent, _ = fit_power_law([row["vref"] for row in ring_rows],
                                                                       [row["f_ref"] for row in ring_rows])
    div_freq, div_ring_threshold, div_ring_exponent, _ = fit_power_law([row["vdiv"] for row in ring_rows],
                                                                       [row["f_div"] for row in ring_rows])
    div_ratio = float(np.mean([row["vdiv"] / row["vdda"] for row in ring_rows]))
    nearest = min(ring_rows, key=lambda row: abs(row["vref"] - RING_SUPPLY))
    ref_share = nearest["iref"] / (bleed_current * float(above(nearest["vref"], RING_SUPPLY, bleed_threshold, bleed_exponent)))

    shifter_capacitance = float(np.mean([row["ishift"] / (row["vdda"] * (row["f_bleed"] + row["f_ref"] + row["f_div"]))
                                         for row in ring_rows]))
    names = ["unit_current", "supply_offset", "supply_exponent", "output_lambda", "knee_headroom",
             "knee_supply_slope", "knee_shape"]
    parameters = dict(zip(names, (float(value) for value in theta)))
    parameters.update({"vdd_fit": vdd, "code_max": 65})
    parameters.update(coupling)
    parameters.update({
        "ring_supply": RING_SUPPLY, "smoothing": SMOOTHING,
        "bleed_current": bleed_current, "bleed_threshold": bleed_threshold, "bleed_exponent": bleed_exponent,
        "ref_share": max(ref_share, 0.0),
        "bleed_freq": bleed_freq, "bleed_ring_threshold": bleed_ring_threshold,
        "bleed_ring_exponent": bleed_ring_exponent,
        "ref_freq": ref_freq, "ref_ring_threshold": ref_ring_threshold, "ref_ring_exponent": ref_ring_exponent,
        "div_freq": div_freq, "div_ring_threshold": div_ring_threshold, "div_ring_exponent": div_ring_exponent,
        "div_ratio": div_ratio, "shifter_capacitance": shifter_capacitance,
    })

    print("# slice fit rms relative error {:.4f}; bleed fit rms log error {:.4f}".format(slice_rms, bleed_rms))
    print(f"# coupling fit rms relative error at 20 MHz {coupling_rms:.4f}")
    for code, value in admittance.items():
        print(f"# array admittance at 20 MHz, code {code}: {value.real * 1e6:.2f} + j{value.imag * 1e6:.2f} uS")
    for row in ring_rows:
        print("# rings: rail {rail:.3f} V bleed {f_bleed:.4g} Hz {ibleed:.4g} A; ref {vref:.3f} V {f_ref:.4g} Hz; "
              "divider {vdiv:.3f} V {f_div:.4g} Hz".format(**row))
    return parameters


def loop_target(parameters, vref):
    """V_AES at which the bleed ring counts as fast as the reference ring: the loop's target."""
    grid = np.arange(0.5, 1.0, 1e-4)
    f_bleed_grid = parameters["bleed_freq"] * above(grid, RING_SUPPLY, parameters["bleed_ring_threshold"],
                                                    parameters["bleed_ring_exponent"])
    f_ref_target = parameters["ref_freq"] * float(above(vref, RING_SUPPLY, parameters["ref_ring_threshold"],
                                                        parameters["ref_ring_exponent"]))
    return float(grid[np.argmin(np.abs(f_bleed_grid - f_ref_target))])


def knee_sweep(run, parameters, vdd, vref, target):
    """The model under the bench load with VDD falling 20 mV a step and V_AES held at target.

    Returns the knee and the sweep as (VDD, code, attenuation, V_AES) rows. The knee is the VDD
    where the attenuation falls below the limit, the sweep's top where it is below there already,
    and None where it stays above down to the sweep's bottom."""
    # the code at each supply is the lowest one whose slices carry the load and the bleed, or all
    # of them once none does
    supplies = [round(vdd - 0.02 * k, 4) for k in range(int((vdd - target - 0.04) / 0.02) + 1)]
    held = simulate(run, "model_codes", model_codes_deck(parameters, vref, supplies, target),
                    [f"codes_{index}.txt" for index in range(len(supplies))])
    cases = []
    for index, supply in enumerate(supplies):
        table = held[f"codes_{index}.txt"]
        carried = np.nonzero(table["ihold"] <= 0)[0]
        cases.append((supply, int(round(table["v-sweep"][carried[0]])) if carried.size else 65))

    tags = [int(round(phase * 1e9)) for phase in LOAD_PHASES]
    runs = {}
    for phase, tag in zip(LOAD_PHASES, tags):
        runs.update(simulate(run, f"model_knee_{tag}",
                             model_tran_deck(parameters, vref, cases, phase, target, first=1, reltol="1e-3"),
                             [f"tran_{index}_{tag}.txt" for index in range(1, len(cases) + 1)]))

    knee = None
    sweep = []
    for index, (supply, code) in enumerate(cases, start=1):
        atten_db, vaes_avg = attenuation(*(runs[f"tran_{index}_{tag}.txt"] for tag in tags))
        sweep.append((supply, code, atten_db, vaes_avg))
        if knee is None and atten_db < KNEE_LIMIT_DB:
            if len(sweep) == 1:
                knee = supply
            else:
                upper_supply, _, upper_db, _ = sweep[-2]
                knee = supply + (KNEE_LIMIT_DB - atten_db) * (upper_supply - supply) / (upper_db - atten_db)
    return knee, sweep


def main():
    run, vdd, vref = environment()
    parameters = fit_parameters(run, vdd, vref)
    settle_code = resting_code(vdd)
    vaes_target = loop_target(parameters, vref)

    # model at the corner supply under the average load, V_AES free
    free = simulate(run, "model_rest", model_codes_deck(parameters, vref, [vdd], None), ["codes_0.txt"])
    rest = free["codes_0.txt"]
    vaes_start = float(np.interp(settle_code, rest["v-sweep"], rest["vrail"]))

    # extracted core and model on the same load at the resting code, at both load phases
    core = {}
    for phase in LOAD_PHASES:
        name = f"core_{int(round(phase * 1e9))}"
        core.update(simulate(run, name, core_deck(vdd, vref, settle_code, vaes_start, phase, name + ".txt"), [name + ".txt"]))
    atten_extracted, vaes_extracted = attenuation(*(core[f"core_{int(round(phase * 1e9))}.txt"] for phase in LOAD_PHASES))
    model = {}
    for phase in LOAD_PHASES:
        tag = int(round(phase * 1e9))
        model.update(simulate(run, f"model_tran_{tag}", model_tran_deck(parameters, vref, [(vdd, settle_code)], phase),
                              [f"tran_0_{tag}.txt"]))
    atten_model, vaes_model = attenuation(*(model[f"tran_0_{int(round(phase * 1e9))}.txt"] for phase in LOAD_PHASES))

    knee_vdd, sweep = knee_sweep(run, parameters, vdd, vref, vaes_target)

    # report
    for supply, code, atten_db, vaes_avg in sweep:
        print(f"# knee sweep: VDD {supply:.3f} V, code {code}, V_AES {vaes_avg:.4f} V, attenuation {atten_db:.2f} dB")
    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    print(f"settle_code = {settle_code}")
    print(f"vaes_target = {vaes_target:.4f}")
    print(f"vaes_extracted = {vaes_extracted:.4f}")
    print(f"vaes_model = {vaes_model:.4f}")
    print(f"atten_extracted_db = {atten_extracted:.3f}")
    print(f"atten_model_db = {atten_model:.3f}")
    print(f"atten_error_db = {abs(atten_model - atten_extracted):.3f}")
    lowest = min(sweep, key=lambda row: row[2])
    print(f"atten_min_db = {lowest[2]:.3f}")
    print(f"atten_min_vdd = {lowest[0]:.4f}")
    if knee_vdd is None:
        print(f"# no knee: the attenuation stays above {KNEE_LIMIT_DB} dB down to {sweep[-1][0]} V")
    else:
        print(f"knee_vdd = {knee_vdd:.4f}")
    for name, seconds in CPU_SECONDS.items():
        print(f"# CPU {name}: {seconds:.1f} s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
