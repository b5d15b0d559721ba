"""Tests of meas.correlation on synthetic traces and on the files in tests/cases/correlation."""

import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from meas import correlation

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "correlation"

# Synthetic traces: 4000 cycles, so the sampling spread of each estimate is at most
# 1/sqrt(4000) = 0.016, and the tolerance of 0.05 sits above three of those.
PATTERNS = 4000
TOLERANCE = 0.05
BIT_SIGMA = 2.0


def random_weights(seed, count=PATTERNS):
    rng = numpy.random.default_rng(seed)
    return correlation.hamming_weights(rng.integers(0, 1 << 16, size=count))


def synthetic_trace(seed, weights, targets, positions):
    """A pin current of 250 uA with 1 uA rms noise at every position, plus a share of the
    Hamming weight sized so that position j correlates with it by targets[j]."""
    rng = numpy.random.default_rng(seed)
    noise = rng.normal(size=(weights.size, positions))
    trace = 250e-6 + 1e-6 * noise
    for position, target in targets.items():
        gain = target / numpy.sqrt(1 - target**2) / BIT_SIGMA
        trace[:, position] += 1e-6 * gain * (weights - 8)
    return trace


def expected_profile(targets, positions):
    profile = numpy.zeros(positions)
    for position, target in targets.items():
        profile[position] = target
    return profile


# Known correlation

def test_known_correlation_recovered():
    weights = random_weights(11)
    targets = {3: 0.6, 7: -0.3}
    result = correlation.correlate(synthetic_trace(12, weights, targets, 12), weights)
    numpy.testing.assert_allclose(result, expected_profile(targets, 12), rtol=0, atol=TOLERANCE)
    position, value = correlation.peak(result)
    assert position == 3
    assert value == pytest.approx(0.6, abs=TOLERANCE)


def test_exact_line_gives_one():
    weights = random_weights(21, 500)
    trace = 1e-6 * numpy.random.default_rng(22).normal(size=(500, 5)) + 250e-6
    trace[:, 1] = 200e-6 + 1e-6 * weights
    trace[:, 4] = 300e-6 - 3e-6 * weights
    result = correlation.correlate(trace, weights)
    assert result[1] == pytest.approx(1.0, abs=1e-12)
    assert result[4] == pytest.approx(-1.0, abs=1e-12)


def test_hamming_weights():
    assert list(correlation.hamming_weights([0, 1, 0x8001, 0x00ff, 0xffff])) == [0, 1, 2, 8, 16]
    with pytest.raises(correlation.InputError, match="within 0 and 65535"):
        correlation.hamming_weights([0x10000])


# The worst peak, in either order

@pytest.mark.parametrize("early, late", [(0.8, 0.4), (0.4, 0.8), (-0.8, 0.4), (0.4, -0.8)],
                         ids=["larger_early", "larger_late", "larger_negative_early", "larger_negative_late"])
def test_peak_is_largest_magnitude(early, late):
    weights = random_weights(31)
    result = correlation.correlate(synthetic_trace(32, weights, {2: early, 13: late}, 16), weights)
    position, value = correlation.peak(result)
    worst = early if abs(early) > abs(late) else late
    assert position == (2 if worst == early else 13)
    assert value == pytest.approx(worst, abs=TOLERANCE)


def test_peak_tie_takes_earliest():
    assert correlation.peak([0.1, -0.5, 0.5, 0.2]) == (1, -0.5)


# Inputs from files

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "meas.correlation", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_on_text_files():
    done = run_command(CASES / "trace_6x4.txt", CASES / "weights_6.txt", "--positions", 4, "--all")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["corr_0"]) == pytest.approx(1.0, abs=1e-9)
    assert float(printed["corr_1"]) == pytest.approx(-1.0, abs=1e-9)
    assert float(printed["peak_corr"]) == pytest.approx(1.0, abs=1e-9)
    assert printed["peak_position"] == "0"


def test_npy_files_agree_with_text(tmp_path):
    weights = correlation.load_weights(CASES / "weights_6.txt")
    flat = correlation.read_numbers(CASES / "trace_6x4.txt", "trace")
    numpy.save(tmp_path / "weights.npy", weights)
    numpy.save(tmp_path / "flat.npy", flat)
    numpy.save(tmp_path / "table.npy", flat.reshape(6, 4))
    expected = correlation.correlate(flat.reshape(6, 4), weights)
    for name in ("flat.npy", "table.npy"):
        trace = correlation.load_trace(tmp_path / name, 6, 4)
        numpy.testing.assert_allclose(correlation.correlate(trace, correlation.load_weights(tmp_path / "weights.npy")), expected)


@pytest.mark.parametrize("trace, weights, message", [
    ("no_such_trace.txt", "weights_6.txt", "does not exist"),
    ("trace_6x4.txt", "no_such_weights.txt", "does not exist"),
    ("trace_6x4_truncated.txt", "weights_6.txt", "truncated: 22 samples, fewer than 6 patterns x 4 positions = 24"),
    ("trace_6x4_garbled.txt", "weights_6.txt", r"line 4: '1.8\?4e-4' is not a number"),
    ("trace_6x4_nan.txt", "weights_6.txt", "line 4: 'nan' is not a finite number"),
    ("trace_6x4_flat.txt", "weights_6.txt", "constant at position 2"),
    ("trace_6x4.txt", "weights_6_flat.txt", "every weight is 8"),
    ("trace_6x4.txt", "weights_6_fraction.txt", "weight 3 is 12.5, not a whole number"),
], ids=["missing_trace", "missing_weights", "truncated", "garbled", "nan", "flat_trace", "flat_weights", "fraction"])
def test_command_rejects_bad_case(trace, weights, message):
    done = run_command(CASES / trace, CASES / weights, "--positions", 4)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("correlation: ")
    assert re.search(message, done.stderr), done.stderr


def test_counts_must_match():
    with pytest.raises(correlation.InputError, match="more than 5 patterns x 4 positions"):
        correlation.load_trace(CASES / "trace_6x4.txt", 5, 4)
    with pytest.raises(correlation.InputError, match="truncated"):
        correlation.load_trace(CASES / "trace_6x4.txt", 6, 5)
    with pytest.raises(correlation.InputError, match="6 patterns but there are 5 weights"):
        correlation.correlate(numpy.ones((6, 4)) + numpy.arange(24).reshape(6, 4) ** 2, [1, 2, 3, 4, 5])


def test_npy_shape_must_match(tmp_path):
    numpy.save(tmp_path / "table.npy", numpy.arange(24.0).reshape(4, 6))
    with pytest.raises(correlation.InputError, match="holds 4 cycles of 6 samples"):
        correlation.load_trace(tmp_path / "table.npy", 6, 4)


def test_truncated_npy(tmp_path):
    path = tmp_path / "trace.npy"
    numpy.save(path, numpy.linspace(1e-4, 2e-4, 400))
    data = path.read_bytes()
    path.write_bytes(data[:-100])
    with pytest.raises(correlation.InputError, match="not a readable .npy file"):
        correlation.load_trace(path, 100, 4)


def test_garbled_npy(tmp_path):
    path = tmp_path / "trace.npy"
    path.write_bytes(b"\x93NUMPY\x01\x00garbage" + bytes(range(256)))
    with pytest.raises(correlation.InputError, match="not a readable .npy file"):
        correlation.load_trace(path, 4, 4)
    numpy.save(path, numpy.array(["1e-4"] * 16))
    with pytest.raises(correlation.InputError, match="not real numbers"):
        correlation.load_trace(path, 4, 4)


def test_nan_in_npy(tmp_path):
    values = numpy.linspace(1e-4, 2e-4, 24)
    values[17] = numpy.nan
    numpy.save(tmp_path / "trace.npy", values)
    with pytest.raises(correlation.InputError, match="value 17 is nan"):
        correlation.load_trace(tmp_path / "trace.npy", 6, 4)


def test_empty_file(tmp_path):
    (tmp_path / "trace.txt").write_text("# nothing was written\n")
    with pytest.raises(correlation.InputError, match="holds no numbers"):
        correlation.load_trace(tmp_path / "trace.txt", 6, 4)


def test_too_few_patterns():
    with pytest.raises(correlation.InputError, match="at least 3 patterns"):
        correlation.correlate([[1.0, 2.0], [2.0, 1.0]], [1, 2])
