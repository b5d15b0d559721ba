"""Datasheet plot of the detector's trip over mismatch, from the trip runs of one signoff folder."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy


def trips(folder):
    values = []
    for log in sorted(Path(folder).glob("*/run.log")):
        found = re.findall(r"^vdd_trip_mv = ([-0-9.eE+]+)$", log.read_text(), re.M)
        if len(found) != 1:
            sys.exit(f"plot_trip: {log} holds {len(found)} trip figures, not one")
        values.append(float(found[0]))
    if len(values) < 10:
        sys.exit(f"plot_trip: {folder} holds {len(values)} trip runs, fewer than 10")
    return numpy.array(values)


def main(folder, out):
    values = trips(folder)
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.hist(values, bins=12, color="tab:blue", alpha=0.8)
    axes.axvline(mean, color="black", lw=0.8)
    axes.set_xlabel("VDD at which the divider ring runs as fast as the bleed ring (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Detector trip over {len(values)} mismatch samples, tt, V_AES 0.74 V (extracted core, ngspice)\n"
                   f"mean {mean:.1f} mV, sigma {sigma:.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_trip.py TRIP_RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
