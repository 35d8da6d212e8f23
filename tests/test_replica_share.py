from pathlib import Path

import pytest

from budrx.measure import MeasureError
from budrx.netlist import read_subcircuits
from budrx.noise import leaves, output_totals, side_shares, sides

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "noise_tia_schematic.spice").read_text()
EXTRACTED = (CASES / "noise_tia_extracted.spice").read_text()
NOISE = (CASES / "noise_output_shares.txt").read_text()
NOISE_EXTRACTED = (CASES / "noise_output_shares_extracted.txt").read_text()
TIA = "xfrontend.xtia"

# output noise power in units of 1e-8 V^2: core 14 (M1 9, level shift 4, R 1), replica 8,
# buffer 2 and the supply feed 1, of a total of 25


def test_totals_keep_each_generator_once():
    total, generators = output_totals(NOISE)
    assert total == pytest.approx(5e-4, rel=1e-9)
    assert generators["n.xfrontend.xtia.xcore.xm1.nsg13_lv_nmos"] == pytest.approx(3e-4, rel=1e-9)
    assert not any(name.endswith(("_flicker", "_idid", "_thermal", "thermal noise")) for name in generators)
    assert "rdda_feed" in generators


def test_schematic_shares_by_connectivity():
    core, replica = side_shares(NOISE, SCHEMATIC, "tia", TIA)
    assert replica == pytest.approx(8 / 25, rel=1e-6)
    assert core == pytest.approx(14 / 25, rel=1e-6)


def test_extracted_shares_match_the_schematic():
    core, replica = side_shares(NOISE_EXTRACTED, EXTRACTED, "tia", TIA)
    assert replica == pytest.approx(8 / 25, rel=1e-6)
    assert core == pytest.approx(14 / 25, rel=1e-6)


def test_extracted_sides_by_device():
    _, subcircuits = read_subcircuits(EXTRACTED)
    devices = leaves(subcircuits, "tia")
    side = sides(devices, subcircuits["tia"][1], ("X", "IN"), "XR")
    assert {path for path, name in side.items() if name == "replica"} == {f"x{n}" for n in range(56, 65)}
    assert {path for path, name in side.items() if name == "core"} == {f"x{n}" for n in range(10)} | {"c1"}
    assert side["c0"] == side["c2"] == "shared"


def test_schematic_paths_are_dotted():
    _, subcircuits = read_subcircuits(SCHEMATIC)
    paths = {device.path for device in leaves(subcircuits, "tia")}
    assert {"xcore.xm1", "xreplica.xcin", "ccouple"} <= paths


def test_input_left_out_of_the_core_moves_its_level_shift():
    _, subcircuits = read_subcircuits(SCHEMATIC)
    devices = leaves(subcircuits, "tia")
    side = sides(devices, subcircuits["tia"][1], "X", "XR")
    assert side["xcore.xils"] == side["xcore.xrls"] == "shared"
    assert side["xcore.xm1"] == "core"


def test_a_resistor_between_the_sides_fails():
    joined = EXTRACTED.replace(".ends tia", "X99 X XR VSS rsil w=1u l=100u\n.ends tia")
    with pytest.raises(MeasureError, match="joined"):
        side_shares(NOISE_EXTRACTED, joined, "tia", TIA)


def test_a_generator_with_no_device_fails():
    stray = NOISE_EXTRACTED.replace("x63.nr1 =", "x65.nr1 =")
    with pytest.raises(MeasureError, match="no device"):
        side_shares(stray, EXTRACTED, "tia", TIA)


def test_a_missing_generator_fails():
    short = "\n".join(line for line in NOISE.splitlines() if "xreplica.xm1" not in line)
    with pytest.raises(MeasureError, match="add up"):
        output_totals(short)


def test_a_garbled_line_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        output_totals(NOISE.replace("onoise_total_rdda_feed = 1.0e-04", "onoise_total_rdda_feed 1.0e-04"))


@pytest.mark.parametrize("text", ["", "inoise_total = 2.0e-07\n", "onoise_total = 5.0e-04\n"])
def test_an_empty_run_fails(text):
    with pytest.raises(MeasureError):
        output_totals(text)


def test_a_total_that_is_not_finite_fails():
    with pytest.raises(MeasureError):
        output_totals(NOISE.replace("onoise_total = 5.0e-04", "onoise_total = nan"))


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        side_shares(NOISE, SCHEMATIC.replace("tia", "amplifier"), "tia", TIA)


def test_a_cell_at_another_path_counts_nothing_there():
    with pytest.raises(MeasureError):
        side_shares(NOISE, SCHEMATIC, "tia", "xfrontend.xbuffer")


def test_shares_are_fractions_of_power():
    core, replica = side_shares(NOISE, SCHEMATIC, "tia", TIA)
    assert 0 < replica < core < 1
    assert core + replica + 3 / 25 == pytest.approx(1, rel=1e-6)
