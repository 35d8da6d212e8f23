import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budrx.measure import (MeasureError, crossing_ratio, double_injection, phase_margin, read_wrdata,  # noqa: E402
                           report, worst)
from budrx.netlist import Cut, find, flatten, read_subcircuits, write_cell  # noqa: E402

CELL = "tia"
PATH = "xfrontend.xtia"

M4 = Cut("sg13_lv_nmos", "gate", "Y", "diffusion", "OUT")
M3 = Cut("sg13_lv_nmos", "gate", "Y", "diffusion", "D3")
M4_REPLICA = Cut("sg13_lv_nmos", "gate", "YR", "diffusion", "OUTR")
M3_REPLICA = Cut("sg13_lv_nmos", "gate", "YR", "diffusion", "xreplica_d3")

# loop name, cuts, judged by
# The fvf loop is cut at every gate on Y: cut at M4 alone, the loop that is
# left through M3, X and MF is positive with a gain far above one, and the
# return ratio then has no plain margin. RF is cut at its OUT end.
LOOPS = [
    ("core_tia", [Cut("rsil", "end", "OUT", "end", "IN")], "margin"),
    ("core_fvf", [M4, M3], "margin"),
    ("core_mirror", [M3], "peak"),
    ("replica_tia", [Cut("rsil", "end", "OUTR", "end", "xreplica_INR")], "margin"),
    ("replica_fvf", [M4_REPLICA, M3_REPLICA], "margin"),
    ("replica_mirror", [M3_REPLICA], "peak"),
]

DECK = """stab {name}
.include {header}
.include {netlist}
.include {root}/ip/bias.spice
.include {root}/ip/tia_bias.spice
.include {root}/ip/buffer.spice
{frontend}
.param inject=0
.control
save v({path}.stab_x) v.{path}.vstab#branch
ac dec 40 1meg 100g
wrdata {name}.voltage.txt real(v({path}.stab_x)) imag(v({path}.stab_x))
alterparam inject=1
reset
ac dec 40 1meg 100g
wrdata {name}.current.txt real(i(v.{path}.vstab)) imag(i(v.{path}.vstab))
.endc
.end
"""


def break_loop(netlist, cuts):
    """Flatten the tia, move each cut pin onto stab_x, and put a voltage probe and a
    current injector between stab_x and the net that the pins left."""
    drivers = {cut.net.lower() for cut in cuts}
    if len(drivers) != 1:
        raise MeasureError(f"the cuts {cuts} leave more than one net")
    outside, subcircuits = read_subcircuits(netlist)
    if CELL not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {CELL}")
    devices = flatten(subcircuits, CELL)
    for cut in cuts:
        for device, index in find(devices, cut):
            device.nets[index] = "stab_x"

    return write_cell(outside, subcircuits, CELL, devices, [f"vstab stab_x {cuts[0].net} dc 0 ac {{1-inject}}",
                                                            "istab 0 stab_x dc 0 ac {inject}"])


def return_ratio(folder, name):
    frequency, (real, imaginary) = read_wrdata(folder / f"{name}.voltage.txt", 2)
    scale, (current_real, current_imaginary) = read_wrdata(folder / f"{name}.current.txt", 2)
    if not np.allclose(scale, frequency):
        raise MeasureError(f"{name}: the two runs have different frequencies")
    return frequency, double_injection(real + 1j * imaginary, current_real + 1j * current_imaginary)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    frontend = (ROOT / "benches/frontend.inc").read_text().replace("$ROOT", str(ROOT))
    margins, peaks, figures = {}, {}, {}
    for name, cuts, judged in LOOPS:
        broken = break_loop(netlist, cuts)
        (folder / f"{name}.cells.spice").write_text(broken)
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=f"{name}.cells.spice",
                                    root=ROOT, frontend=frontend, path=PATH))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error|error:", run.stdout + run.stderr, re.MULTILINE):
            raise MeasureError(f"{name}: ngspice failed, see {name}.log")
        frequency, loop = return_ratio(folder, name)
        if judged == "margin":
            pm, crossing = phase_margin(frequency, loop)
            margins[name] = pm
            figures[f"{name}_pm_deg"] = pm
            figures[f"{name}_dc_gain"] = abs(loop[0])
            if crossing:
                figures[f"{name}_crossing_ghz"] = crossing / 1e9
        else:
            # a positive loop: the return ratio is negative, so its gain is -loop
            peaks[name] = float(np.max(np.abs(loop)))
            figures[f"{name}_peak"] = peaks[name]
            figures[f"{name}_peak_ghz"] = frequency[np.argmax(np.abs(loop))] / 1e9
    figures["pm_min_deg"] = worst(margins, "min")[1]
    figures["mirror_loop_gain"] = worst(peaks, "max")[1]

    # replica against core, and the core's fvf against its tia loop
    for loop in ("tia", "fvf"):
        figures[f"replica_{loop}_crossing_ratio"] = crossing_ratio(figures, f"replica_{loop}_crossing_ghz",
                                                                   f"core_{loop}_crossing_ghz")
    figures["fvf_to_tia_crossover"] = crossing_ratio(figures, "core_fvf_crossing_ghz", "core_tia_crossing_ghz")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stab: {error}")
