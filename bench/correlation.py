#!/usr/bin/env python3
"""Correlation bench: the Haulshield model at a fixed code under 10,000 random load patterns."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import correlation  # noqa: E402

sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

# Load cycles. The first LEAD_CYCLES let the rail settle and are not measured.
PERIOD = 50e-9
CYCLES = 10000
LEAD_CYCLES = 40
PATTERN_SEED = 20261220
NOISE_SEED = 20261221

# Load current, sized as hs_load: 250 uA on average at 0.74 V, four fifths of it the clock bank.
# A cycle's charge is drawn in a trapezoid that starts where the bank's clock falls.
LOAD_MEAN = 250e-6
CLOCK_SHARE = 0.8
MEAN_WEIGHT = 8
PULSE_START = 10e-9
PULSE_EDGE = 1e-9
PULSE_TOP = 1e-9

# ngspice searches a PWL source's points from the first one at every evaluation. With a single
# source of all 40,000 points the run took ten times as long, so the load is split into chunks.
CHUNK_CYCLES = 500

# Sampling and the bench's noise
STEP = 1e-9
POSITIONS = round(PERIOD / STEP)
NOISE_RMS = 1e-6

# Macro
CODE = 25
OSDI = ROOT / "build" / "model" / "haulshield.osdi"


class BenchError(RuntimeError):
    pass


def patterns(count, seed=PATTERN_SEED):
    """16-bit words from the Park-Miller generator, as tests/cases/gen_load_words.tcl draws them."""
    state, words = seed, []
    for _ in range(count):
        state = state * 16807 % 2147483647
        words.append(state & 0xFFFF)
    return numpy.array(words, dtype=numpy.int64)


def cycle_charges(weights):
    clock = CLOCK_SHARE * LOAD_MEAN * PERIOD
    bit = (1 - CLOCK_SHARE) * LOAD_MEAN * PERIOD / MEAN_WEIGHT
    return clock + bit * numpy.asarray(weights, dtype=float)


def load_points(weights, first=0):
    """PWL points of the load current from cycle first on, one trapezoid a cycle. The run
    starts at the mean current, so that the operating point is the loaded one."""
    peaks = cycle_charges(weights) / (PULSE_EDGE + PULSE_TOP)
    points = [(0.0, LOAD_MEAN), (PULSE_START - PULSE_EDGE, LOAD_MEAN)] if first == 0 else []
    for cycle, peak in enumerate(peaks, start=first):
        start = cycle * PERIOD + PULSE_START
        points += [(start, 0.0), (start + PULSE_EDGE, peak), (start + PULSE_EDGE + PULSE_TOP, peak),
                   (start + 2 * PULSE_EDGE + PULSE_TOP, 0.0)]
    return points


def pwl_text(points, per_line=6):
    words = [f"{time * 1e9:.3f}n {value:.6g}" for time, value in points]
    lines = ["+ " + " ".join(words[index:index + per_line]) for index in range(0, len(words), per_line)]
    return "\n".join(lines)


def load_sources(weights):
    """The load waveform as a stack of PWL voltage sources, one per CHUNK_CYCLES cycles, each
    zero outside its own cycles. The top of the stack (node npattern) holds the load current in
    volts per ampere."""
    lines, below = [], "0"
    for first in range(0, len(weights), CHUNK_CYCLES):
        node = f"npattern{first}" if first + CHUNK_CYCLES < len(weights) else "npattern"
        lines += [f"Vpattern{first} {node} {below} PWL(", pwl_text(load_points(weights[first:first + CHUNK_CYCLES], first)), "+ )"]
        below = node
    return "\n".join(lines)


def deck_text(weights, code, osdi_line, card):
    stop = len(weights) * PERIOD
    return f"""Haulshield correlation: the model at code {code} under {len(weights)} random load patterns
.include header.spice
.param code={code}

* supply through the package
Vsup vsup 0 {{vdd}}
Rsup vsup vdd_l 0.5
Lsup vdd_l vdd 0.5n

* reference through 1 kohm
Vref vref_s 0 {{vref}}
Rref vref_s vref 1k

* the controller's code, held
Vcode ncode 0 {{code}}

* macro; the ring clocks are loaded like a counter input, with a DC path
Ndut vdd 0 vaes vref ncode ck_bleed ck_ref ck_div hs_model
{card}
Cck_bleed ck_bleed 0 5f
Rck_bleed ck_bleed 0 1meg
Cck_ref ck_ref 0 5f
Rck_ref ck_ref 0 1meg
Cck_div ck_div 0 5f
Rck_div ck_div 0 1meg

* Only the two currents are kept, and only on the sample grid. Gear, because with the trapezoidal
* rule some fits hang at a fraction of a nanosecond, and interp hides that from a time-point limit.
.option interp method=gear

* load, one pattern a cycle
Vmload vaes vaes_load 0
Gload vaes_load 0 npattern 0 1
{load_sources(weights)}

.control
{osdi_line}set num_threads=1
save i(Vsup) i(Vmload)
tran {STEP * 1e9:g}n {stop * 1e6:.6g}u 0 0.5n
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata currents.txt i(Vsup) i(Vmload)
rusage time
.endc
.end
"""


def osdi_line(osdi):
    """pre_osdi for the model, unless the run's start-up file loads it already."""
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    if init.is_file() and osdi.name in init.read_text():
        return ""
    if not osdi.is_file():
        raise BenchError(f"the model {osdi} is missing; build it first")
    return f"pre_osdi {osdi}\n"


# ngspice lines that void a run
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector|unknown (model|device)")


def simulate(folder, deck):
    (folder / "correlation.sp").write_text(deck)
    (folder / "currents.txt").unlink(missing_ok=True)
    log = folder / "correlation.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "correlation.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    failed = [line.strip() for line in text.split("\n") if FAILED.search(line)]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed ({reason}); see {log}")
    return folder / "currents.txt"


def read_currents(path, cycles):
    """Pin and load current on the sample grid, as cycles x positions arrays. The pin current
    is taken positive into the VDD pin."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if [name.lower() for name in header] != ["time", "i(vsup)", "i(vmload)"]:
            raise BenchError(f"{path} starts with {header}, not the columns time, i(vsup), i(vmload)")
        try:
            table = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 3:
        raise BenchError(f"{path} holds {table.shape[1]} columns, not 3")
    if not numpy.isfinite(table).all():
        raise BenchError(f"{path} holds a value that is not a finite number")

    rows = (LEAD_CYCLES + cycles) * POSITIONS + 1
    if len(table) < rows:
        raise BenchError(f"{path} is truncated: {len(table)} samples, fewer than the {rows} of the run")
    grid = numpy.arange(len(table)) * STEP
    if numpy.abs(table[:, 0] - grid).max() > 1e-3 * STEP:
        raise BenchError(f"{path} is not on the {STEP * 1e9:g} ns grid; interp must be set")

    kept = slice(LEAD_CYCLES * POSITIONS, (LEAD_CYCLES + cycles) * POSITIONS)
    pin = -table[kept, 1].reshape(cycles, POSITIONS)
    load = table[kept, 2].reshape(cycles, POSITIONS)
    return pin, load


def measure(pin, load, weights, seed=NOISE_SEED):
    """Peak correlations, protected and unprotected, with one draw of noise added to both."""
    noise = numpy.random.default_rng(seed).normal(0.0, NOISE_RMS, size=pin.shape)
    protected = correlation.correlate(pin + noise, weights)
    unprotected = correlation.correlate(load + noise, weights)
    return correlation.peak(protected), correlation.peak(unprotected)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Correlation bench of the Haulshield model.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header (SIGNOFF_HEADER)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="measured load cycles")
    parser.add_argument("--code", type=int, default=CODE, help="controller code, in half slices")
    parser.add_argument("--osdi", type=Path, default=OSDI, help="compiled model")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir or not arguments.header:
            raise BenchError("SIGNOFF_DIR and SIGNOFF_HEADER are not set; run this bench through signoff")
        if arguments.cycles < correlation.MIN_PATTERNS or not 0 <= arguments.code <= 65:
            raise BenchError("cycles must be at least 3 and the code within 0 and 65")
        folder, header = Path(arguments.dir), Path(arguments.header)
        if not header.is_file():
            raise BenchError(f"the header {header} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        if header.resolve() != (folder / "header.spice").resolve():
            (folder / "header.spice").write_text(header.read_text())

        # the model is fitted at this corner from the extracted blocks, in this run
        run, vdd, vref = model.environment()
        parameters = model.fit_parameters(run, vdd, vref)

        words = patterns(LEAD_CYCLES + arguments.cycles)
        weights = correlation.hamming_weights(words)
        deck = deck_text(weights, arguments.code, osdi_line(arguments.osdi.resolve()), model.model_card(parameters))
        pin, load = read_currents(simulate(folder, deck), arguments.cycles)
        measured = weights[LEAD_CYCLES:]
        numpy.save(folder / "pin_trace.npy", pin)
        numpy.save(folder / "load_trace.npy", load)
        numpy.save(folder / "weights.npy", measured)
        (position, protected), (unprotected_position, unprotected) = measure(pin, load, measured)
    except (BenchError, correlation.InputError, model.BenchError) as failure:
        print(f"correlation bench: {failure}", file=sys.stderr)
        return 1

    print(f"corr_ratio = {abs(protected) / abs(unprotected):.6g}")
    print(f"peak_corr_protected = {abs(protected):.6g}")
    print(f"peak_corr_unprotected = {abs(unprotected):.6g}")
    print(f"peak_position_protected = {position}")
    print(f"peak_position_unprotected = {unprotected_position}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
