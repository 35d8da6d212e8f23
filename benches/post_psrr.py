import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import MeasureError, read_ac, referred_to_input, report  # noqa: E402

POINTS = {"psrr_10m_uav": 10e6, "psrr_100m_uav": 100e6, "psrr_1g_uav": 1e9}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, (supply,) = read_ac(folder / "psrr_supply.txt", 1)
    other, (transimpedance,) = read_ac(folder / "psrr_input.txt", 1)
    if not np.allclose(frequency, other, rtol=1e-9, atol=0):
        raise MeasureError("the supply and input runs do not share one frequency scale")
    ripple = referred_to_input(frequency, supply, transimpedance, list(POINTS.values()))
    report({name: 1e6 * value for name, value in zip(POINTS, ripple)})


if __name__ == "__main__":
    main()
