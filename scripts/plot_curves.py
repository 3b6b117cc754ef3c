#!/usr/bin/env python3
"""Plots of the wake-up and load-step records that `make plots` leaves in the run folders."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def table(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        sys.exit(f"plot_curves: {path} is not a record of {columns} vectors")
    return data[:, 0] * 1e6, data[:, 1::2].T


def wake(record, out):
    time, (vout, vref, en, cmp_clk, ready) = table(record, 5)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[2, 1])
    top.plot(time, (vout - vref) * 1e3, color="tab:blue")
    top.set_ylim(-30, 30)
    top.set_ylabel("vout - vref (mV)")
    top.grid(alpha=0.3)
    bottom.plot(time, en / en.max(), label="en", color="tab:gray")
    bottom.plot(time, cmp_clk / 1.8, label="cmp_clk", color="tab:orange")
    bottom.plot(time, ready / 1.8, label="ready", color="tab:green")
    bottom.set_ylabel("logic (norm.)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", ncol=3, fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title("Wake-up and trim search, 1 mA, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def loadstep(record, out):
    time, (vout, gate) = table(record, 2)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(time, vout, color="tab:blue")
    axis.set_xlim(3, 30)
    axis.set_ylabel("vout (V)")
    axis.set_xlabel("time (us)")
    axis.grid(alpha=0.3)
    axis.set_title("Load step 1 to 10 mA at 5 us and back at 20 us, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", type=Path, required=True)
    parser.add_argument("--loadstep", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    wake(arguments.wake, arguments.out / "wake.png")
    loadstep(arguments.loadstep, arguments.out / "loadstep.png")


if __name__ == "__main__":
    main()
