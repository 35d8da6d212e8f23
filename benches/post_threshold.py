import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import MeasureError, report  # noqa: E402

BIT = 1 / 1.5e9
PERIOD = 127 * BIT
FC_FALL = 20e-9
TSTART = 13.667e-9
SETTLE = 10e-9


def at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the run")
    return float(np.interp(instant, time, value))


def bit_end(index):
    return TSTART + (index + 1) * BIT


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(folder / "threshold.txt")
    time = data[:, 0]
    thp, thn, srcp, srcn, idd = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 11]
    difference = srcp - srcn

    # one period from 10 ns after FC's fall
    start = FC_FALL + SETTLE
    window = (time >= start) & (time <= start + PERIOD)
    if window.sum() < 100:
        raise MeasureError("the run does not hold a whole period after acquisition")
    top, bottom = difference[window].max(), difference[window].min()
    middle = (top + bottom) / 2
    swing = (top - bottom) / 2
    if swing <= 0:
        raise MeasureError("the input does not swing")
    error = (thp - thn) - middle
    figures = {"th_error_mv": 1e3 * np.abs(error[window]).max()}

    # the last instant after FC's fall outside the accuracy band
    band = 0.3e-3 if swing < 10e-3 else 2e-3
    after = time >= FC_FALL
    outside = np.nonzero(after & (np.abs(error) > band))[0]
    figures["acquire_ns"] = 1e9 * ((time[outside[-1]] if outside.size else FC_FALL) - FC_FALL)

    # the first one after FC's fall follows the run of six zeros (bits 7 to 12)
    settled_p = float(np.mean(thp[window]))
    settled_n = float(np.mean(thn[window]))
    attack_p = settled_p - at(time, thp, bit_end(13))
    # INN's top after the run of seven ones in the second period (bits 127 to 133)
    attack_n = settled_n - at(time, thn, bit_end(134))
    figures["attack_pct"] = 100 * max(attack_p, attack_n) / swing

    # droop over the longest gaps between tops in the second period
    droop_p = at(time, thp, bit_end(134) + 0.1 * BIT) - at(time, thp, bit_end(139) - 0.05 * BIT)
    droop_n = at(time, thn, bit_end(127) + 0.1 * BIT) - at(time, thn, bit_end(133) - 0.05 * BIT)
    figures["droop_pct"] = 100 * max(droop_p, droop_n) / swing

    figures["th_idd_ma"] = -1e3 * float(np.mean(idd[window]))
    figures["th_swing_mv"] = 1e3 * swing
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"post_threshold: {error}")
