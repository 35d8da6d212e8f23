import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import MeasureError, final_value, last_outside, read_wrdata, report, sample  # noqa: E402

NODES = ("out", "x", "xr", "reference", "itia", "irep", "ibuf", "gp1", "gpb", "vcn", "vls", "gls", "tail_gate", "y", "yr")
READY = 40e-9
BAND = 0.36e-3
FINAL_SPAN = 20e-9
# the step that FC's fall leaves, read once the switches' own kick is over
STEP = 1e-9


def times(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(t_enable|t_fc) = (\S+)", line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"t_enable", "t_fc"}:
        raise MeasureError(f"{path}: expected t_enable and t_fc, found {sorted(found)}")
    return found["t_enable"], found["t_fc"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t_enable, t_fc = times(folder / "settle_times.txt")
    time, values = read_wrdata(folder / "settle.txt", len(NODES))
    waves = dict(zip(NODES, values))
    figures = {}
    for name, wave in waves.items():
        # the output must be still to a tenth of the band, every other node to 10 uV
        final = final_value(time, wave, FINAL_SPAN, BAND / 10 if name == "out" else 10e-6)
        at_fall, after_fall, at_ready = sample(time, wave - final, [t_enable + t_fc, t_enable + t_fc + STEP,
                                                                     t_enable + READY])
        figures[f"{name}_fc_mv"] = 1e3 * at_fall
        figures[f"{name}_step_mv"] = 1e3 * (after_fall - at_fall)
        figures[f"{name}_ready_mv"] = 1e3 * at_ready
    out = waves["out"]
    final = final_value(time, out, FINAL_SPAN, BAND / 10)
    figures["t_band_ns"] = 1e9 * (last_outside(time, out, final, BAND, t_enable) - t_enable)
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
