"""Datasheet plot of the attenuation against frequency, extracted slice array and fitted model."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy


def main(table, out):
    data = numpy.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 20:
        sys.exit(f"plot_attenuation: {table} does not hold the three columns of the frequency sweep")
    frequency, extracted, fitted = data.T
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.semilogx(frequency, extracted, label="extracted array")
    axes.semilogx(frequency, fitted, ls="--", label="model")
    axes.axhline(34, color="tab:red", lw=0.8, label="34 dB")
    axes.axvline(20e6, color="tab:gray", lw=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("attenuation, load over pin (dB)")
    axes.legend(loc="lower left")
    axes.grid(True, which="both", lw=0.3)
    axes.set_title("Attenuation against frequency at tt, every slice on, V_AES 0.74 V\n"
                   "(slice array, biases and 300 pF: extracted netlist and fitted model, ngspice .ac)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_attenuation.py TABLE OUT.png")
    main(sys.argv[1], sys.argv[2])
