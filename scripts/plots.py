#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from compare import netlist_kind, open_loop, responses  # noqa: E402
from post_wake import PHASES  # noqa: E402

from budrx.measure import MeasureError, crossing, enable_and_ready, first_whole_bit, read_wrdata, woken  # noqa: E402
from budrx.stimulus import RATE  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PLOTS = ("transimpedance", "eye", "noise", "wake", "open_loop")
SIZE = (6, 3.5)
DPI = 100


def save(figure, output, dpi):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.99, 0.01, "scripts/plots.py (make docs), from a sign-off run", ha="right", va="bottom",
                fontsize=6, color="gray")
    figure.savefig(output, dpi=dpi)


def netlist(folder):
    """Which netlist a run folder simulated, from the cells that signoff gave it."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return netlist_kind(path.read_text())


def one_netlist(folders):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise MeasureError(f"the runs are on different netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def transimpedance(runs, output):
    folders = [runs / "ac" / corner for corner in CORNERS]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, folder in zip(CORNERS, folders):
        frequency, (zt,) = read_wrdata(folder / "ac.txt", 1)
        axes.semilogx(frequency, zt, label=corner)
    axes.axhline(62, color="gray", linestyle=":")
    axes.set_xlim(1e7, 1e10)
    axes.set_ylim(40, 75)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title(f"v(X) over photocurrent, 300 fF photodiode, {one_netlist(folders)}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output, 90)


def eye_diagram(runs, output, corner="tt"):
    folder = runs / "eye" / corner
    time, (outp, outn, _, ready) = read_wrdata(folder / "eye.txt", 4)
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
    axes.set_title(f"PRBS7, 1.5 Gb/s, 20 uApp, from READY, {corner}, {netlist(folder)}")
    save(figure, output, 70)


def noise(runs, output):
    folders = [runs / "noise" / corner for corner in CORNERS]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, folders):
        frequency, (density,) = read_wrdata(folder / "noise.txt", 1)
        axes.semilogx(frequency, 1e12 * density, label=corner)
    axes.axvspan(1e7, 1e9, color="gray", alpha=0.1, label="averaged")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"Input-referred noise, 300 fF photodiode, every corner, {one_netlist(folders)}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, output, DPI)


def latest_wake(runs, light="20u"):
    """The corner and enable phase with the latest READY, with its waveforms and times."""
    latest = None
    for corner in CORNERS:
        for phase in PHASES:
            path = runs / "wake" / corner / f"wake_{light}_{phase}.txt"
            time, (outp, outn, enable, ready) = read_wrdata(path, 4)
            t_enable, t_ready = enable_and_ready(time, enable, ready, enable.max())
            if latest is None or t_ready - t_enable > latest[0]:
                latest = (t_ready - t_enable, corner, path, time, outp - outn, enable, ready, t_enable, t_ready)
    return latest[1:]


def wake(runs, output):
    corner, path, time, differential, enable, ready, t_enable, t_ready = latest_wake(runs)
    margin = woken(time, differential, t_enable, t_ready, 1 / RATE)[0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 1))
    upper.plot(1e9 * time, 1e3 * differential, lw=0.6)
    upper.set_ylabel("OUTP - OUTN (mV)")
    lower.plot(1e9 * time, enable, label="EN")
    lower.plot(1e9 * time, ready, label="READY")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=7, loc="center right")
    for axes in (upper, lower):
        axes.axvline(1e9 * t_ready, color="C2", linestyle="--", lw=0.8)
        axes.axvline(1e9 * (t_ready - margin), color="C3", linestyle=":", lw=0.8)
        axes.grid(True, alpha=0.3)
    upper.text(1e9 * t_ready, upper.get_ylim()[1], " READY", color="C2", fontsize=7, va="top")
    upper.text(1e9 * (t_ready - margin), upper.get_ylim()[0], "last unsettled bit ", color="C3", fontsize=7,
               ha="right", va="bottom")
    light, phase = path.stem.split("_")[1:]
    upper.set_title(f"Wake-up, 1010 at {light[:-1]} uApp, {phase} enable, {corner}, {netlist(path.parent)}",
                    fontsize=10)
    save(figure, output, DPI)


def open_loop_gain(compare, output, corner="tt"):
    folder = compare / corner
    figure, axes = plt.subplots(figsize=SIZE)
    for core, label, style in (("mirror", "with the mirror", "-"), ("plain", "without M3, M3C, I2", "--")):
        frequency, _, out, drive = responses(folder / f"open_{core}.txt")
        gain = out / drive
        gain_db, edge = open_loop(frequency, gain)
        line, = axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), style,
                              label=f"{label}: {gain_db:.1f} dB, {edge / 1e9:.2f} GHz")
        axes.plot(edge, gain_db - 3, "o", color=line.get_color(), ms=4)
    axes.set_xlim(1e6, 2e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("open-loop gain IN to OUT (dB)")
    axes.set_title(f"Open-loop gain, RF open at IN, {corner}, {netlist(folder)}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, output, DPI)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--compare", type=Path, help="the compare bench's folder of a run, holding one folder a corner")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {', '.join(PLOTS)}")
    arguments = parser.parse_args()
    chosen = arguments.only.split(",")
    unknown = set(chosen) - set(PLOTS)
    if unknown:
        parser.error(f"no plot named {', '.join(sorted(unknown))}")
    if "open_loop" in chosen and arguments.compare is None:
        parser.error("open_loop needs --compare")
    makers = {
        "transimpedance": lambda path: transimpedance(arguments.runs, path),
        "eye": lambda path: eye_diagram(arguments.runs, path),
        "noise": lambda path: noise(arguments.runs, path),
        "wake": lambda path: wake(arguments.runs, path),
        "open_loop": lambda path: open_loop_gain(arguments.compare, path),
    }
    for name in chosen:
        makers[name](arguments.folder / f"{name}.png")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plots: {error}")
