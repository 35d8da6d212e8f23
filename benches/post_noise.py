import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import (MeasureError, noise_average, noise_integrated, noise_ratio, read_wrdata,  # noqa: E402
                           report)
from budrx.noise import side_shares  # noqa: E402

DEVICE = re.compile(r"^onoise_total_n\.xfrontend\.([\w.]+)\.(?:nsg13_lv_nmos|nsg13_lv_pmos|nr1) = (\S+)$")
TOTAL = re.compile(r"^onoise_total = (\S+)$")
TIA = "xfrontend.xtia"


def shares(path, average, count=5):
    """The largest devices' parts of the average, in the same unit: average times their rms fraction."""
    devices, total = {}, None
    for line in Path(path).read_text().splitlines():
        if match := DEVICE.match(line.strip()):
            devices[match.group(1).replace(".", "_")] = float(match.group(2))
        elif match := TOTAL.match(line.strip()):
            total = float(match.group(1))
    if not devices or not total:
        raise MeasureError(f"{path}: no device noise or no total")
    # a fully-on switch can report nan here while the total stays finite, so it is
    # left out of the ranking; a total that is not finite fails
    if not math.isfinite(total):
        raise MeasureError(f"{path}: the total noise is not finite")
    finite = {name: value for name, value in devices.items() if math.isfinite(value)}
    if not finite:
        raise MeasureError(f"{path}: no device has a finite noise")
    largest = sorted(finite.items(), key=lambda item: -item[1])[:count]
    return {f"share_{name}_pa": average * value / total for name, value in largest}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, (density,) = read_wrdata(folder / "noise.txt", 1)
    average = 1e12 * noise_average(frequency, density, 10e6, 1e9)
    figures = {"in_avg_pa": average, "in_int_na": 1e9 * noise_integrated(frequency, density, 1e9)}
    frequency, (density,) = read_wrdata(folder / "noise_output.txt", 1)
    output = 1e12 * noise_average(frequency, density, 10e6, 1e9)
    figures["out_avg_pa"] = output
    figures["out_to_core"] = noise_ratio(output, average)
    # power over 10 MHz to 1 GHz at the output, replica found by connectivity from XR
    _, replica = side_shares((folder / "noise_output_shares.txt").read_text(), (folder / "cells.spice").read_text(),
                             "tia", TIA)
    figures["out_replica_share"] = replica
    figures.update(shares(folder / "noise_shares.txt", average))
    report(figures)


if __name__ == "__main__":
    main()
