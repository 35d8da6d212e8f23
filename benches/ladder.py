import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budrx.ladder import current, devices_of, margins, probes, read_values, roles  # noqa: E402
from budrx.measure import MeasureError, report, worst  # noqa: E402
from budrx.netlist import flatten, read_subcircuits  # noqa: E402

TOP = "xfrontend"
SCHEMATICS = {"bias": "ip/bias.spice", "tia_bias": "ip/tia_bias.spice", "buffer": "ip/buffer.spice"}
TIA_SCHEMATIC = ("ip/tia.spice", "ip/tia_core.spice", "ip/tia_replica.spice")
BLOCKS = {"xbias": "bias", "xtia_bias": "tia_bias", "xtia": "tia", "xbuffer": "buffer"}

# node levels, by name and net
NODES = {
    "in_v": "in", "out_v": "xfrontend.xtia.out", "x_v": "xfrontend.x", "y_v": "xfrontend.xtia.y",
    "xr_v": "xfrontend.xr", "outr_v": "xfrontend.xtia.outr", "m1_drain_v": "xfrontend.xtia.d1",
    "m3_drain_v": "xfrontend.xtia.d3", "tail_v": "xfrontend.xbuffer.tail", "vls_v": "xfrontend.xtia_bias.vls",
    "vcn_v": "xfrontend.vcn",
}
NODE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
UNITS = ("bias.utia", "bias.urep", "bias.ubuf")
IREF_SHARE = 50e-6

DECK = """ladder {corner}
.include {header}
.include {netlist}
{schematics}
{frontend}
.control
op
{nodes}
{probes}
.endc
.end
"""


def ladder_figures(entries, log):
    """Node levels, the least saturation margin, D3 - OUT, the mirror's ratio and the bias
    units' worst error, from the operating point's printed lines."""
    levels = {}
    for line in log.splitlines():
        match = re.match(r"^v\(([\w.]+)\)\s*=\s*(\S+)$", line.strip())
        if match:
            levels[match.group(1).lower()] = float(match.group(2))
    missing = [net for net in NODES.values() if net.lower() not in levels]
    if missing:
        raise MeasureError(f"no level for {', '.join(missing)}")
    figures = {name: levels[net.lower()] for name, net in NODES.items()}

    values = read_values(log)
    least, off = margins(entries, values, TOP)
    role, margin = worst({name: record[0] for name, record in least.items()}, "min")
    figures["margin_min_mv"] = 1e3 * margin
    figures["d3_out_mv"] = 1e3 * (figures["m3_drain_v"] - figures["out_v"])
    figures["mirror_ratio"] = current(entries, values, TOP, "tia.core.m3") / current(entries, values, TOP, "tia.core.m4")
    units = [current(entries, values, TOP, f"{unit}{index}.mirror") for unit in UNITS for index in range(1, 5)]
    figures["unit_error_pct"] = 100 * max(abs(unit / IREF_SHARE - 1) for unit in units)
    return figures, least, off, role


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    tia = read_subcircuits(netlist)[1]
    schematic = read_subcircuits("\n".join((ROOT / name).read_text() for name in TIA_SCHEMATIC))[1]
    tia_roles = roles(flatten(schematic, "tia"))

    entries = []
    for block, kind in BLOCKS.items():
        if kind == "tia":
            entries += devices_of(block, tia, kind, tia_roles)
        else:
            subcircuits = read_subcircuits((ROOT / SCHEMATICS[kind]).read_text())[1]
            entries += devices_of(block, subcircuits, kind)

    frontend = (ROOT / "benches/frontend.inc").read_text().replace("$ROOT", str(ROOT))
    deck = folder / "ladder.sp"
    deck.write_text(DECK.format(
        corner=os.environ.get("SIGNOFF_CORNER", ""), header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"], frontend=frontend,
        schematics="\n".join(f".include {ROOT / path}" for path in SCHEMATICS.values()),
        nodes="\n".join(f"print v({net})" for net in NODES.values()),
        probes="\n".join(probes(entries, TOP))))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ladder.log").write_text(log)
    if run.returncode != 0 or re.search(r"^Error|error:", log, re.MULTILINE):
        raise MeasureError("ngspice failed, see ladder.log")

    figures, least, off, role = ladder_figures(entries, log)

    rows = sorted(least.items(), key=lambda item: item[1][0])
    margin = least[role][0]
    table = "\n".join(f"{name:34s} {1e3 * margin:7.1f} mV  vds {abs(found['vds']):.3f}  vdsat {found['vdss']:.3f}  "
                      f"ids {1e6 * abs(found['ids']):8.1f} uA" for name, (margin, found) in rows)
    (folder / "margins.txt").write_text(table + "\n")
    print(f"least margin {1e3 * margin:.1f} mV at {role}; devices off and not counted: {', '.join(sorted(off)) or 'none'}")
    print("\n".join(table.splitlines()[:8]))
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ladder: {error}")
