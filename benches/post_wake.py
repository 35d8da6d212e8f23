import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import (MeasureError, crossing, enable_and_ready, read_wrdata, report, supply_current,  # noqa: E402
                           wake_worst, woken)
from budrx.stimulus import RATE  # noqa: E402

LIGHTS = ("20u", "2u")
PHASES = ("early", "late", "setup")
POWER_DOWN_WINDOW = 100e-9
POWER_DOWN_BEFORE = 500e-9


def power_down_current(path, vdd):
    time, (enable, idda, iddd) = read_wrdata(path, 3)
    t_disable = crossing(time, enable, vdd / 2, rising=False)
    try:
        crossing(time, enable, vdd / 2, after=t_disable)
    except MeasureError:
        pass
    else:
        raise MeasureError(f"{path}: EN rises again after the power-down began")
    begin = time[-1] - POWER_DOWN_WINDOW
    if begin - t_disable < POWER_DOWN_BEFORE:
        raise MeasureError(f"{path}: only {1e9 * (begin - t_disable):.3g} ns of power-down before the window")
    return supply_current(time, [idda, iddd], (begin, time[-1]))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    unit = 1 / RATE
    delays, margins, figures = {}, {}, {}
    figures["i_pd_ua"] = 1e6 * power_down_current(folder / "wake_pd.txt", vdd)
    for light in LIGHTS:
        for phase in PHASES:
            name = f"{light}_{phase}"
            path = folder / f"wake_{name}.txt"
            time, (outp, outn, enable, ready) = read_wrdata(path, 4)
            t_enable, t_ready = enable_and_ready(time, enable, ready, vdd)
            delays[name] = 1e9 * (t_ready - t_enable)
            figures[f"t_ready_{name}_ns"] = delays[name]
            try:
                margin, swing, high, low = woken(time, outp - outn, t_enable, t_ready, unit)
            except MeasureError as error:
                # the other enables and figures are still reported; this margin reads as not measured
                print(f"{path.name}: no READY margin, {error}")
                margin = swing = high = low = math.nan
            margins[name] = 1e9 * margin
            figures[f"margin_{name}_ns"] = margins[name]
            figures[f"swing_{name}_mv"] = 1e3 * swing
            figures[f"one_{name}_mv"] = 1e3 * high
            figures[f"zero_{name}_mv"] = 1e3 * low
    # the two row figures first, where a reader of a cut line sees them
    worst = dict(zip(("t_ready_ns", "ready_margin_ns"), wake_worst(delays, margins)))
    report({**worst, **figures})


if __name__ == "__main__":
    main()
