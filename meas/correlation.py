"""Correlation of the VDD pin current with the load's Hamming weight, at each sample position.

For every sample position within a load cycle we take the Pearson correlation, over the
patterns, between the pin current at that position and the Hamming weight of the pattern that
the load ran in that cycle. The figure of merit is the peak magnitude over positions.

Inputs, given as files:

- trace: N cycles of M samples each, stored cycle by cycle, so that value k*M + j is position j
  of cycle k. Either a text file of numbers separated by white space, in any number per line,
  with lines starting with # taken as comments, or a .npy file holding a 1-D array of N*M
  values or a 2-D array of N rows and M columns.
- weights: the Hamming weight of each cycle's pattern, N whole numbers of at least 0, as a text
  file in the same format or a 1-D .npy file. N is the number of weights.

Command line:

    python -m meas.correlation TRACE WEIGHTS --positions M [--all]

prints peak_corr (the magnitude), peak_signed and peak_position as "name = value" lines, and
with --all also corr_J for every position J. A missing, truncated or garbled file, counts that
do not match, and a trace or weight vector that is constant (correlation undefined) stop it
with a message on stderr and exit status 1.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy

MIN_PATTERNS = 3

# A position whose spread is below this share of its largest magnitude is taken as constant.
FLAT_SPREAD = 1e-12

# Magnitudes this close are a tie. Two positions that correlate exactly, one each way, can
# differ in the last bit, and the earlier one must still be reported.
TIE = 1e-12


class InputError(ValueError):
    """An input from which no correlation can be computed."""


def _read_text(path, what):
    numbers = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for line_number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens or tokens[0].startswith("#"):
                continue
            for token in tokens:
                try:
                    value = float(token)
                except ValueError:
                    raise InputError(f"{what} file {path}, line {line_number}: {token!r} is not a number") from None
                if not math.isfinite(value):
                    raise InputError(f"{what} file {path}, line {line_number}: {token!r} is not a finite number")
                numbers.append(value)
    return numpy.array(numbers, dtype=float)


def _read_npy(path, what):
    try:
        values = numpy.load(path, allow_pickle=False)
    except (ValueError, OSError, EOFError) as error:
        raise InputError(f"{what} file {path} is not a readable .npy file: {error}") from None
    if not isinstance(values, numpy.ndarray):
        raise InputError(f"{what} file {path} is an archive, not a single .npy array")
    if values.dtype.kind not in "iuf":
        raise InputError(f"{what} file {path} holds {values.dtype} values, not real numbers")
    values = values.astype(float)
    bad = numpy.flatnonzero(~numpy.isfinite(values))
    if bad.size:
        raise InputError(f"{what} file {path}: value {bad[0]} is {values.flat[bad[0]]}, not a finite number")
    return values


def read_numbers(path, what):
    """The numbers of a text or .npy file, as floats; a .npy array keeps its shape."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{what} file {path} does not exist")
    values = _read_npy(path, what) if path.suffix == ".npy" else _read_text(path, what)
    if values.size == 0:
        raise InputError(f"{what} file {path} holds no numbers")
    return values


def load_weights(path):
    weights = read_numbers(path, "weights")
    if weights.ndim != 1:
        raise InputError(f"weights file {path} holds an array of shape {weights.shape}, not a list")
    fractional = numpy.flatnonzero(weights != numpy.round(weights))
    if fractional.size:
        raise InputError(f"weights file {path}: weight {fractional[0]} is {weights[fractional[0]]}, not a whole number")
    negative = numpy.flatnonzero(weights < 0)
    if negative.size:
        raise InputError(f"weights file {path}: weight {negative[0]} is {weights[negative[0]]}, below 0")
    return weights.astype(int)


def load_trace(path, patterns, positions):
    """The trace as an array of patterns rows and positions columns."""
    if patterns < 1 or positions < 1:
        raise InputError(f"a trace needs at least one pattern and one position, not {patterns} and {positions}")
    values = read_numbers(path, "trace")
    expected = patterns * positions
    if values.ndim == 2:
        if values.shape != (patterns, positions):
            raise InputError(f"trace file {path} holds {values.shape[0]} cycles of {values.shape[1]} samples, "
                             f"but there are {patterns} weights and {positions} positions")
        return values
    if values.ndim != 1:
        raise InputError(f"trace file {path} holds an array of {values.ndim} dimensions, not 1 or 2")
    if values.size < expected:
        raise InputError(f"trace file {path} is truncated: {values.size} samples, fewer than "
                         f"{patterns} patterns x {positions} positions = {expected}")
    if values.size > expected:
        raise InputError(f"trace file {path} holds {values.size} samples, more than "
                         f"{patterns} patterns x {positions} positions = {expected}; the counts do not match")
    return values.reshape(patterns, positions)


def hamming_weights(patterns, bits=16):
    """The number of set bits of each pattern, for patterns of the given width."""
    patterns = numpy.asarray(patterns)
    if patterns.dtype.kind not in "iu":
        raise InputError(f"patterns must be integers, not {patterns.dtype}")
    if patterns.size and (patterns.min() < 0 or patterns.max() >= 1 << bits):
        raise InputError(f"patterns must lie within 0 and {(1 << bits) - 1}")
    patterns = patterns.astype(numpy.int64)
    return sum((patterns >> bit) & 1 for bit in range(bits)).astype(int)


def correlate(trace, weights):
    """Pearson correlation over the patterns at each position: one value per column of trace."""
    trace = numpy.asarray(trace, dtype=float)
    weights = numpy.asarray(weights, dtype=float)
    if trace.ndim != 2:
        raise InputError(f"the trace must be patterns x positions, not of shape {trace.shape}")
    patterns, positions = trace.shape
    if weights.shape != (patterns,):
        raise InputError(f"the trace holds {patterns} patterns but there are {weights.size} weights")
    if patterns < MIN_PATTERNS:
        raise InputError(f"a correlation needs at least {MIN_PATTERNS} patterns, not {patterns}")
    if positions < 1:
        raise InputError("the trace has no sample positions")
    if not (numpy.isfinite(trace).all() and numpy.isfinite(weights).all()):
        raise InputError("the trace or the weights hold a value that is not a finite number")
    if weights.max() == weights.min():
        raise InputError(f"every weight is {weights[0]:g}, so the correlation is undefined")

    spread = trace.max(axis=0) - trace.min(axis=0)
    flat = numpy.flatnonzero(spread <= FLAT_SPREAD * numpy.abs(trace).max(axis=0))
    if flat.size:
        raise InputError(f"the trace is constant at position {flat[0]} of {positions}, so the correlation is undefined")

    weight_deviation = weights - weights.mean()
    trace_deviation = trace - trace.mean(axis=0)
    covariance = weight_deviation @ trace_deviation
    norm = numpy.sqrt((weight_deviation @ weight_deviation) * numpy.einsum("ij,ij->j", trace_deviation, trace_deviation))
    return numpy.clip(covariance / norm, -1.0, 1.0)


def peak(correlations):
    """(position, signed value) of the largest magnitude; the earliest position wins a tie."""
    correlations = numpy.asarray(correlations, dtype=float)
    if correlations.ndim != 1 or correlations.size == 0:
        raise InputError("there are no correlations to take a peak of")
    magnitude = numpy.abs(correlations)
    position = int(numpy.flatnonzero(magnitude >= magnitude.max() * (1 - TIE))[0])
    return position, float(correlations[position])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meas.correlation",
                                     description="Peak correlation of pin current with Hamming weight.")
    parser.add_argument("trace", help="pin current, cycle by cycle (.npy or text)")
    parser.add_argument("weights", help="Hamming weight of each cycle's pattern (.npy or text)")
    parser.add_argument("--positions", type=int, required=True, help="samples per cycle")
    parser.add_argument("--all", action="store_true", help="print the correlation at every position")
    arguments = parser.parse_args(argv)

    try:
        weights = load_weights(arguments.weights)
        trace = load_trace(arguments.trace, weights.size, arguments.positions)
        correlations = correlate(trace, weights)
    except InputError as error:
        print(f"correlation: {error}", file=sys.stderr)
        return 1

    position, value = peak(correlations)
    if arguments.all:
        for index, correlation in enumerate(correlations):
            print(f"corr_{index} = {correlation:.6f}")
    print(f"peak_corr = {abs(value):.6f}")
    print(f"peak_signed = {value:.6f}")
    print(f"peak_position = {position}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
