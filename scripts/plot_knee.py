"""Datasheet plot of the model's attenuation against VDD, from the model bench's knee sweep."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

SWEEP = re.compile(r"^# knee sweep: VDD ([0-9.]+) V, code (\d+), V_AES ([0-9.]+) V, attenuation ([-0-9.]+) dB$", re.M)


def main(log, out):
    rows = SWEEP.findall(open(log).read())
    if len(rows) < 5:
        sys.exit(f"plot_knee: {log} holds {len(rows)} lines of the knee sweep, fewer than 5")
    vdd, code, vaes, atten = (numpy.array(column, dtype=float) for column in zip(*rows))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=100)
    top.plot(vdd, atten, marker="o", ms=3)
    top.axhline(34, color="tab:red", lw=0.8, label="34 dB")
    top.axhline(20, color="tab:orange", lw=0.8, label="20 dB")
    top.set_ylabel("attenuation at 20 MHz (dB)")
    top.legend(loc="lower right")
    bottom.step(vdd, code, where="mid")
    bottom.set_ylabel("code (half slices)")
    bottom.set_xlabel("VDD (V)")
    figure.suptitle("Attenuation against VDD with V_AES held at the loop's target, tt\n"
                    "(model fitted to the extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_knee.py MODEL_COMMAND_LOG OUT.png")
    main(sys.argv[1], sys.argv[2])
