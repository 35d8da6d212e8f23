#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import crossing, first_whole_bit, read_wrdata  # noqa: E402
from budrx.stimulus import RATE  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def transimpedance(runs, output):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        frequency, (zt,) = read_wrdata(runs / "ac" / corner / "ac.txt", 1)
        axes.semilogx(frequency, zt, label=corner)
    axes.axhline(62, color="gray", linestyle=":")
    axes.set_xlim(1e7, 1e10)
    axes.set_ylim(40, 75)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title("v(X) over photocurrent, 300 fF photodiode, extracted tia")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def eye_diagram(runs, output, corner="tt"):
    time, (outp, outn, _, ready) = read_wrdata(runs / "eye" / corner / "eye.txt", 4)
    t_ready = crossing(time, ready, ready.max() / 2)
    unit = 1 / RATE
    figure, axes = plt.subplots(figsize=(6, 3.6))
    differential = 1e3 * (outp - outn)
    # the eye bench judges one period from the first whole bit after READY; the light starts at 1 ns
    start = 1e-9 + first_whole_bit(t_ready, 1e-9, unit) * unit
    for index in range(127):
        window = (time >= start + index * unit) & (time <= start + (index + 2) * unit)
        axes.plot(1e12 * (time[window] - start - index * unit), differential[window], color="C0", alpha=0.25, lw=0.6)
    axes.set_xlabel("time in two bits (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"PRBS7, 1.5 Gb/s, 20 uApp, from READY, {corner}, extracted tia")
    figure.tight_layout()
    figure.savefig(output, dpi=70)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()
    transimpedance(arguments.runs, arguments.folder / "transimpedance.png")
    eye_diagram(arguments.runs, arguments.folder / "eye.png")


if __name__ == "__main__":
    main()
