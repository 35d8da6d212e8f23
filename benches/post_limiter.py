import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import (MeasureError, decisions, enable_and_ready, first_whole_bit, pattern_phase,  # noqa: E402
                           prbs7, read_wrdata, report, sample, settled_levels, supply_power)
from budrx.stimulus import PRBS_BITS, RATE  # noqa: E402

BITS = 127


def limited(time, columns, vdd, light_start, unit=1 / RATE, bits=BITS):
    """Decisions on DOUTP - DOUTN from the first whole bit after READY, with the
    limiter's power and the threshold's distance from the middle of OUTP - OUTN."""
    doutp, doutn, outp, outn, enable, ready, current, thp, thn = columns
    t_enable, t_ready = enable_and_ready(time, enable, ready, vdd)
    first = first_whole_bit(t_ready, light_start, unit)
    if first + bits > PRBS_BITS:
        raise MeasureError(f"the analysis needs bit {first + bits}, past the {PRBS_BITS} bits of the stimulus")
    start = light_start + first * unit
    pattern = prbs7(first + bits)[first:]
    if start + (bits + 3) * unit > time[-1]:
        raise MeasureError("the run ends before the last bit can be sampled")
    result = decisions(time, doutp - doutn, pattern, start, unit)

    # the middle of the received swing at the limiter's input, at its own best phase
    phase = pattern_phase(time, outp - outn, pattern, start, unit)
    front = sample(time, outp - outn, start + unit * (np.arange(bits) + phase))
    high, low = settled_levels(front, pattern)
    inside = (time >= start) & (time <= start + bits * unit)
    threshold = float(np.mean((thp - thn)[inside]))

    window = (start, start + bits * unit)
    return {
        "lim_errors": result["errors"],
        "lim_eye_ui": result["eye_ui"],
        "lim_margin_mv": 1e3 * result["margin"],
        "lim_swing_mv": 1e3 * result["swing"],
        "lim_power_mw": 1e3 * supply_power(time, [-current], vdd, window),
        "lim_threshold_error_mv": 1e3 * (threshold - (high + low) / 2),
        "lim_input_swing_mv": 1e3 * (high - low),
        "t_ready_ns": 1e9 * (t_ready - t_enable),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("--start", type=float, required=True, help="ns at which the light pattern starts")
    arguments = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, columns = read_wrdata(folder / arguments.data, 9)
    report(limited(time, columns, vdd, 1e-9 * arguments.start))


if __name__ == "__main__":
    main()
