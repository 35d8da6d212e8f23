import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budrx.measure import enable_and_ready, read_wrdata, received, report, supply_power  # noqa: E402
from budrx.stimulus import PRBS_BITS, RATE  # noqa: E402

BITS = 127


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("--power", action="store_true")
    parser.add_argument("--start", type=float, required=True, help="ns at which the light pattern starts")
    arguments = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # the receive bench adds both supply currents for the power
    time, (outp, outn, enable, ready, *supplies) = read_wrdata(folder / arguments.data, 6 if arguments.power else 4)

    t_enable, t_ready = enable_and_ready(time, enable, ready, vdd)
    figures, window = received(time, outp - outn, t_ready, 1e-9 * arguments.start, 1 / RATE, BITS, PRBS_BITS)
    figures["t_ready_ns"] = 1e9 * (t_ready - t_enable)
    if arguments.power:
        figures["p_active_mw"] = 1e3 * supply_power(time, supplies, vdd, window)
    report(figures)


if __name__ == "__main__":
    main()
