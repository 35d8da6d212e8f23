import importlib.util
from pathlib import Path

import pytest

from budrx.ladder import counted, current, devices_of, key, margins, probes, read_values, roles
from budrx.measure import MeasureError
from budrx.netlist import flatten, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """
.subckt cell VDDA VSS IN X EN_A
xm1 d1 IN VSS VSS sg13_lv_nmos w=4u l=0.13u
xmc X VDDA d1 VSS sg13_lv_nmos w=2u l=0.13u
xi1 X g VDDA VDDA sg13_lv_pmos w=2u l=0.2u
xi2 X g VDDA VDDA sg13_lv_pmos w=1u l=0.2u
xsw g EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xdm VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends cell
"""

# the same cell as an extraction writes it: fingers, new names, swapped diffusions
EXTRACTED = """
.subckt cell VDDA VSS IN X EN_A
X0 VSS IN d1 VSS sg13_lv_nmos w=2u l=0.13u
X1 d1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 d1 VDDA X VSS sg13_lv_nmos w=2u l=0.13u
X3 VDDA g X VDDA sg13_lv_pmos w=3u l=0.2u
X4 g EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
.ends cell
"""


def values_line(path, kind, vds, vdss, ids):
    return "\n".join(f"@n.top.{path}.nsg13_lv_{kind}mos[{name}] = {value:.6e}"
                     for name, value in (("vds", vds), ("vdss", vdss), ("ids", ids)))


def schematic_entries():
    subcircuits = read_subcircuits(SCHEMATIC)[1]
    return devices_of("xcell", subcircuits, "cell", roles(flatten(subcircuits, "cell")))


def test_key_ignores_the_order_of_drain_and_source():
    subcircuits = read_subcircuits(SCHEMATIC + EXTRACTED.replace("cell", "copy"))[1]
    ordered = {key(device) for device in flatten(subcircuits, "cell") if device.name.startswith("xm1")}
    swapped = {key(device) for device in flatten(subcircuits, "copy") if device.name.startswith("X0")}
    assert ordered == swapped


def test_roles_name_devices_by_path_and_share_a_role_on_shared_nets():
    table = roles(flatten(read_subcircuits(SCHEMATIC)[1], "cell"))
    names = set(table.values())
    assert "m1" in names and "mc" in names
    assert "i1/i2" in names


def test_extracted_fingers_take_the_schematic_roles():
    schematic_roles = roles(flatten(read_subcircuits(SCHEMATIC)[1], "cell"))
    entries = devices_of("xcell", read_subcircuits(EXTRACTED)[1], "cell", schematic_roles)
    assert sorted(role for role, _, _ in entries) == ["cell.i1/i2", "cell.m1", "cell.m1", "cell.mc", "cell.sw"]
    assert [path for role, path, _ in entries if role == "cell.m1"] == ["xcell.x0", "xcell.x1"]


def test_an_unknown_extracted_device_is_named_by_its_nets():
    schematic_roles = roles(flatten(read_subcircuits(SCHEMATIC)[1], "cell"))
    stray = EXTRACTED.replace("X2 d1 VDDA X VSS", "X2 d1 X X VSS")
    entries = devices_of("xcell", read_subcircuits(stray)[1], "cell", schematic_roles)
    assert "cell.nmos d1/x/x" in {role for role, _, _ in entries}


def test_switches_and_dummies_are_not_counted():
    by_name = {path.split(".")[-1]: device for _, path, device in schematic_entries()}
    assert counted(by_name["xm1"]) and counted(by_name["xi1"])
    assert not counted(by_name["xsw"])
    assert not counted(by_name["xdm"])


def test_probes_ask_for_every_quantity_of_every_device():
    lines = probes(schematic_entries(), "top")
    assert len(lines) == 6
    assert lines[0] == ("print @n.top.xcell.xm1.nsg13_lv_nmos[vds] @n.top.xcell.xm1.nsg13_lv_nmos[vdss] "
                        "@n.top.xcell.xm1.nsg13_lv_nmos[ids]")


def log_for(margins_mv, current_ua=100.0):
    """A printed operating point: each device's vdss 0.15 V and vds set for its margin."""
    lines = []
    for path, kind, margin in margins_mv:
        lines.append(values_line(path, kind, 0.15 + margin / 1e3, 0.15, -current_ua * 1e-6 if kind == "p" else current_ua * 1e-6))
    return "\n".join(lines)


ALL = [("xcell.xm1", "n", 80), ("xcell.xmc", "n", 120), ("xcell.xi1", "p", 30), ("xcell.xi2", "p", 60),
       ("xcell.xsw", "p", -300), ("xcell.xdm", "n", -150)]


def test_margins_take_the_least_device_of_each_role():
    least, off = margins(schematic_entries(), read_values(log_for(ALL)), "top")
    assert least["cell.i1/i2"][0] == pytest.approx(0.030, rel=1e-6)
    assert least["cell.m1"][0] == pytest.approx(0.080, rel=1e-6)
    assert "cell.sw" not in least and "cell.dm" not in least
    assert off == set()


def test_margins_take_the_least_in_either_order():
    swapped = [("xcell.xi1", "p", 60) if path == "xcell.xi1" else ("xcell.xi2", "p", 30) if path == "xcell.xi2"
               else (path, kind, margin) for path, kind, margin in ALL]
    least, _ = margins(schematic_entries(), read_values(log_for(swapped)), "top")
    assert least["cell.i1/i2"][0] == pytest.approx(0.030, rel=1e-6)


def test_a_device_in_triode_gives_a_negative_margin():
    triode = [(path, kind, -40 if path == "xcell.xmc" else margin) for path, kind, margin in ALL]
    least, _ = margins(schematic_entries(), read_values(log_for(triode)), "top")
    assert least["cell.mc"][0] == pytest.approx(-0.040, rel=1e-6)


def test_a_device_with_no_current_is_left_out_as_off():
    text = log_for(ALL).replace("@n.top.xcell.xmc.nsg13_lv_nmos[ids] = 1.000000e-04", "@n.top.xcell.xmc.nsg13_lv_nmos[ids] = 1.000000e-09")
    least, off = margins(schematic_entries(), read_values(text), "top")
    assert "cell.mc" not in least and off == {"cell.mc"}


def test_a_missing_or_garbled_value_fails():
    text = "\n".join(line for line in log_for(ALL).splitlines() if "xm1.nsg13_lv_nmos[vdss]" not in line)
    with pytest.raises(MeasureError):
        margins(schematic_entries(), read_values(text), "top")
    with pytest.raises(MeasureError):
        read_values(log_for(ALL).replace("8.000000e-02", "nan", 1).replace("2.300000e-01", "nan"))


def test_nothing_counted_fails():
    only_switches = read_subcircuits(SCHEMATIC.replace("xm1 ", "*").replace("xmc ", "*").replace("xi1 ", "*").replace("xi2 ", "*"))
    entries = devices_of("xcell", only_switches[1], "cell", roles(flatten(only_switches[1], "cell")))
    with pytest.raises(MeasureError):
        margins(entries, read_values(log_for(ALL)), "top")


def test_current_sums_the_fingers_of_a_role():
    schematic_roles = roles(flatten(read_subcircuits(SCHEMATIC)[1], "cell"))
    entries = devices_of("xcell", read_subcircuits(EXTRACTED)[1], "cell", schematic_roles)
    text = "\n".join([values_line("xcell.x0", "n", 0.3, 0.15, 1e-4), values_line("xcell.x1", "n", 0.3, 0.15, 3e-4)])
    assert current(entries, read_values(text), "top", "cell.m1") == pytest.approx(4e-4, rel=1e-9)
    with pytest.raises(MeasureError):
        current(entries, read_values(text), "top", "cell.m3")


# the bench's figures on a made-up operating point of the front end
def load_bench():
    spec = importlib.util.spec_from_file_location("ladder_bench", ROOT / "benches/ladder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_entries(bench):
    tia = read_subcircuits("\n".join((ROOT / name).read_text() for name in bench.TIA_SCHEMATIC))[1]
    entries = []
    for block, kind in bench.BLOCKS.items():
        text = "\n".join((ROOT / name).read_text() for name in bench.TIA_SCHEMATIC) if kind == "tia" \
            else (ROOT / bench.SCHEMATICS[kind]).read_text()
        entries += devices_of(block, read_subcircuits(text)[1], kind, roles(flatten(tia, "tia")) if kind == "tia" else None)
    return entries


def bench_log(bench, entries, margin_of=lambda role: 0.1, current_of=lambda role: 50e-6):
    levels = {net: 0.5 for net in bench.NODES.values()}
    levels[bench.NODES["out_v"]] = 0.30
    levels[bench.NODES["m3_drain_v"]] = 0.28
    lines = [f"v({net}) = {value:.6e}" for net, value in levels.items()]
    for role, path, device in entries:
        kind = device.kind.lower()[-4]
        lines.append(values_line(path, kind, 0.15 + margin_of(role), 0.15, current_of(role)).replace("@n.top.", "@n.xfrontend."))
    return "\n".join(lines)


def test_bench_figures_of_a_known_operating_point():
    bench = load_bench()
    entries = bench_entries(bench)

    def current_of(role):
        if role == "tia.core.m3":
            return 400e-6
        if role == "tia.core.m4":
            return 200e-6
        if role == "bias.urep2.mirror":
            return 52e-6
        return 50e-6

    log = bench_log(bench, entries, lambda role: 0.02 if role == "buffer.tail" else 0.1, current_of)
    figures, least, off, role = bench.ladder_figures(entries, log)
    assert role == "buffer.tail"
    assert figures["margin_min_mv"] == pytest.approx(20, rel=1e-6)
    assert figures["d3_out_mv"] == pytest.approx(-20, rel=1e-6)
    assert figures["mirror_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert figures["unit_error_pct"] == pytest.approx(4.0, rel=1e-6)
    assert figures["out_v"] == pytest.approx(0.30, rel=1e-9)


def test_bench_figures_fail_without_a_node_level():
    bench = load_bench()
    entries = bench_entries(bench)
    log = "\n".join(line for line in bench_log(bench, entries).splitlines() if not line.startswith("v(in)"))
    with pytest.raises(MeasureError):
        bench.ladder_figures(entries, log)
