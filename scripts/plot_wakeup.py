"""Datasheet plots of the wake-up at tt, from the table that bench/wakeup_plot.sp writes."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy


def main(table, out):
    data = numpy.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 7 or len(data) < 100:
        sys.exit(f"plot_wakeup: {table} does not hold the seven columns of a wake-up run")
    time, vaes, code, ready, alarm, pin, load = data.T
    time = time * 1e6

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.0), dpi=100)
    top.plot(time, vaes, lw=0.6)
    top.axhspan(0.68, 0.80, color="tab:green", alpha=0.15, label="band")
    top.set_ylabel("V_AES (V)")
    top.set_ylim(0, 1.2)
    top.legend(loc="upper right")
    middle.step(time, code, where="post", lw=0.8, label="CODE")
    middle.plot(time, 60 * ready, lw=0.8, label="READY")
    middle.set_ylabel("code (half slices)")
    middle.legend(loc="upper right")
    bottom.plot(time, 1e6 * load, lw=0.3, color="tab:gray", label="load")
    bottom.plot(time, -1e6 * pin, lw=0.6, color="tab:red", label="VDD pin")
    bottom.set_ylabel("current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    figure.suptitle("Wake-up at tt, 1.20 V, 27 C, rated load (extracted core, ngspice)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wakeup.py TABLE OUT.png")
    main(sys.argv[1], sys.argv[2])
