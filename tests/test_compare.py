import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import compare  # noqa: E402
from compare import (CORNERS, bandwidth, cell, closed_loop, open_loop, operating_point, responses,  # noqa: E402
                     schematic_widths, table)

from budrx.measure import MeasureError  # noqa: E402
from budrx.netlist import Device, number, width  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "compare_schematic.spice").read_text()
FREQUENCY = 1e6 * 10 ** (np.arange(0, 4.3 * 50 + 1) / 50)


def top(text):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt tia ")))
    assert lines[-1] == ".ends tia"
    return lines[start + 1:-1]


def names(text):
    return {line.split()[0] for line in top(text)}


def removed_names(case):
    _, removed = cell((CASES / case).read_text(), SCHEMATIC)
    return {instance: {device.name for device in devices} for instance, devices in removed.items()}


def test_widths_of_the_design_schematic():
    widths = schematic_widths((ROOT / "ip/tia_core.spice").read_text())
    assert widths["xm3"] == pytest.approx((8.8e-6, 8.8e-6))
    assert widths["xm3c"] == pytest.approx((16e-6, 16e-6))
    assert widths["xi2"] == pytest.approx((39.6e-6, 132e-6))


def test_schematic_loses_exactly_the_core_mirror():
    netlist, _ = cell(SCHEMATIC, SCHEMATIC)
    expected = {"xm3": {"xm3_xcore"}, "xm3c": {"xm3c_xcore"}, "xi2": {"xi2_xcore"}}
    assert removed_names("compare_schematic.spice") == expected
    kept = names(netlist)
    assert {"xi1_xcore", "xdm1_xcore", "xdm2_xcore", "xm4_xcore"} <= kept
    assert {"xm3_xreplica", "xm3c_xreplica", "xi2_xreplica", "xi1_xreplica", "xdm1_xreplica"} <= kept
    whole, _ = cell(SCHEMATIC)
    assert names(whole) - kept == {"xm3_xcore", "xm3c_xcore", "xi2_xcore"}


def test_extracted_fingers_by_connectivity():
    removed = removed_names("compare_extracted.spice")
    assert removed["xm3"] == {"X13", "X14"}
    assert removed["xm3c"] == {"X15", "X16"}
    assert len(removed["xi2"]) == 2 and removed["xi2"] < {"X5", "X6", "X7", "X8", "X9"}
    netlist, _ = cell((CASES / "compare_extracted.spice").read_text(), SCHEMATIC)
    kept = names(netlist)
    assert {"X17", "X18", "X12", "X35", "X36", "X38", "Cw0", "Cw1"} <= kept
    assert len(kept & {"X5", "X6", "X7", "X8", "X9"}) == 3
    # d3 keeps its wiring capacitance, so it needs a DC path of its own
    assert [line for line in top(netlist) if line.startswith("rfloat_compare")] == ["rfloat_compare0 d3 VSS 1e15"]


def test_mirror_netlist_is_left_whole():
    text = (CASES / "compare_extracted.spice").read_text()
    netlist, removed = cell(text)
    assert removed == {}
    assert len(top(netlist)) == len(top(cell(text, SCHEMATIC)[0])) + 6 - 1


def test_open_loop_cuts_rf_at_its_in_end():
    netlist, _ = cell((CASES / "compare_extracted.spice").read_text(), SCHEMATIC, open_loop=True)
    lines = top(netlist)
    assert "X20 net_3_1 rf_open VSS rsil w=0.5u l=14.83u" in lines
    assert "X19 out net_3_1 VSS rsil w=0.5u l=14.83u" in lines
    assert "X39 outr xreplica_inr VSS rsil w=0.5u l=29.66u" in lines
    assert "lopen rf_open IN 1e6" in lines and "copen rf_open VSS 1" in lines
    assert sum("rf_open" in line for line in lines) == 3


def test_netlist_without_the_mirror_fails():
    with pytest.raises(MeasureError, match="xm3"):
        cell((CASES / "compare_missing.spice").read_text(), SCHEMATIC)


def test_stray_device_on_d3_fails():
    with pytest.raises(MeasureError, match="X18"):
        cell((CASES / "compare_stray.spice").read_text(), SCHEMATIC)


def test_extra_finger_on_the_current_sources_fails():
    text = (CASES / "compare_extracted.spice").read_text().replace(
        "Cw0 d3", "X99 X GP1 VDDA VDDA sg13_lv_pmos w=2u l=0.2u\nCw0 d3")
    with pytest.raises(MeasureError, match="xi2: 6 devices"):
        cell(text, SCHEMATIC)


def test_fingers_of_another_width_fail():
    text = (CASES / "compare_extracted.spice").read_text().replace(
        "X14 VSS y d3 VSS sg13_lv_nmos w=4u", "X14 VSS y d3 VSS sg13_lv_nmos w=3u")
    with pytest.raises(MeasureError, match="xm3: 2 devices on its nets with 7 um"):
        cell(text, SCHEMATIC)


def with_fingers(widths):
    """The extracted case with I1 and I2 drawn as fingers of the given widths in um."""
    text = (CASES / "compare_extracted.spice").read_text()
    start, end = text.index("X5 "), text.index("X10 ")
    fingers = "".join(f"X{50 + index} X GP1 VDDA VDDA sg13_lv_pmos w={value}u l=0.2u\n"
                      for index, value in enumerate(widths))
    return text[:start] + fingers + text[end:]


def test_unequal_fingers_are_taken_widest_first():
    _, removed = cell(with_fingers([1, 3, 2.5, 1.5, 2]), SCHEMATIC)
    assert {device.name for device in removed["xi2"]} == {"X51", "X50"}
    with pytest.raises(MeasureError, match="do not add up to 4 um"):
        cell(with_fingers([3.5, 3.5, 3]), SCHEMATIC)


def one_pole(level, pole, sign=-1.0):
    return sign * level / (1 + 1j * FREQUENCY / pole)


def test_open_loop_of_one_pole():
    gain_db, edge = open_loop(FREQUENCY, one_pole(4.0, 2e9))
    assert gain_db == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert edge == pytest.approx(2e9 * np.sqrt(10 ** 0.3 - 1), rel=0.005)


def test_open_loop_must_invert():
    with pytest.raises(MeasureError, match="invert"):
        open_loop(FREQUENCY, one_pole(4.0, 2e9, sign=1.0))


def test_closed_loop_of_one_pole():
    level, edge = closed_loop(FREQUENCY, one_pole(1000.0, 1e9))
    assert level == pytest.approx(60 - 10 * np.log10(1 + 0.1 ** 2), abs=0.002)
    assert edge == pytest.approx(1e9 * np.sqrt(10 ** 0.3 - 1), rel=0.005)


def notched(first, second):
    """A flat response that dips 6 dB around `first` and falls for good at `second`."""
    dip = 6 * np.exp(-np.log(FREQUENCY / first) ** 2 / 0.02)
    return 20 * np.log10(np.abs(one_pole(1.0, second))) - dip


@pytest.mark.parametrize("first, second", [(2e8, 3e9), (5e8, 1.5e9)])
def test_bandwidth_is_the_last_fall(first, second):
    _, edge = bandwidth(FREQUENCY, notched(first, second))
    assert edge == pytest.approx(second, rel=0.01)


def test_peak_above_the_level_does_not_count():
    level = 20 * np.log10(np.abs(1 / (1 - (FREQUENCY / 1e9) ** 2 + 0.3j * FREQUENCY / 1e9)))
    _, edge = bandwidth(FREQUENCY, level)
    expected = FREQUENCY[np.flatnonzero(level >= level[50] - 3)[-1]]
    assert edge == pytest.approx(expected, rel=0.01) and edge > 1.2e9


def test_response_that_never_falls_fails():
    with pytest.raises(MeasureError, match="never falls"):
        bandwidth(FREQUENCY, np.zeros_like(FREQUENCY))


def test_response_that_is_not_finite_fails():
    level = np.zeros_like(FREQUENCY)
    level[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        bandwidth(FREQUENCY, level)


def test_reference_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="not 1e"):
        bandwidth(FREQUENCY[FREQUENCY > 2e7], np.zeros(np.sum(FREQUENCY > 2e7)))


def test_operating_point_from_the_log():
    log = "Note: op\nin_dc = 6.134e-01\nx_dc = 7.387e-01\nout_dc = 3.240e-01\n"
    assert operating_point(log, "run") == {"in_dc": 0.6134, "x_dc": 0.7387, "out_dc": 0.324}
    with pytest.raises(MeasureError, match="out_dc"):
        operating_point(log.replace("out_dc", "out"), "run")


def test_responses_from_wrdata(tmp_path):
    path = tmp_path / "open.txt"
    rows = [[f, 1.0, 0.5, f, -3.0, 0.0, f, 1.0, 0.0] for f in (1e6, 2e6, 4e6)]
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    frequency, x, out, drive = responses(path)
    assert frequency.tolist() == [1e6, 2e6, 4e6]
    assert x[0] == 1 + 0.5j and out[0] == -3 and drive[0] == 1
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row[:6]) for row in rows))
    with pytest.raises(MeasureError):
        responses(path)


def write_runs(folder, kinds):
    figures = {"zt_dbohm_mirror": 65.03, "removed_i2": 18}
    for corner, kind in zip(CORNERS, kinds):
        (folder / corner).mkdir()
        (folder / corner / "figures.json").write_text(json.dumps({"netlist": kind, "figures": figures}))


def test_table_of_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "FOR_EACH_CORE", [("zt_dbohm", "dBOhm", "Transimpedance")])
    monkeypatch.setattr(compare, "CORES", {"mirror": "with the mirror"})
    monkeypatch.setattr(compare, "OVERALL", [("removed_i2", "", "Devices removed for I2")])
    write_runs(tmp_path, ["extracted tia"] * 5)
    lines = table(tmp_path).splitlines()
    assert lines[0].startswith("Generated by")
    assert "extracted tia" in lines[4]
    assert f"| Transimpedance, with the mirror | zt_dbohm_mirror | dBOhm |{' 65.03 |' * 5}" in lines
    assert lines[-1] == "| Devices removed for I2 | removed_i2 |  | 18 | 18 | 18 | 18 | 18 |"


def test_table_with_a_corner_missing_fails(tmp_path):
    write_runs(tmp_path, ["extracted tia"] * 4)
    with pytest.raises(MeasureError, match="ff_hot"):
        table(tmp_path)


def test_table_of_mixed_netlists_fails(tmp_path):
    write_runs(tmp_path, ["extracted tia"] * 4 + ["schematic"])
    with pytest.raises(MeasureError, match="different netlists"):
        table(tmp_path)


def test_table_with_a_figure_missing_fails(tmp_path):
    write_runs(tmp_path, ["extracted tia"] * 5)
    with pytest.raises(MeasureError, match="no zt_dbohm_plain"):
        table(tmp_path)


@pytest.mark.parametrize("text, value", [("3.3u", 3.3e-6), ("59.4U", 59.4e-6), ("1meg", 1e6), ("2m", 2e-3),
                                         ("10f", 1e-14), ("1e15", 1e15), ("0.13um", 0.13e-6), ("4", 4.0)])
def test_numbers_with_suffixes(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u3", "3.3.3u", "3,3u"])
def test_garbled_number_fails(text):
    with pytest.raises(MeasureError):
        number(text)


def test_width_counts_copies():
    assert width(Device("X1 a b c d sg13_lv_pmos w=3.3u l=0.2u m=2".split())) == pytest.approx(6.6e-6)
    assert width(Device("xi2 X GP1 VDDA VDDA sg13_lv_pmos w=59.4u l=0.2u ng=18".split())) == pytest.approx(59.4e-6)
    with pytest.raises(MeasureError, match="no w"):
        width(Device("X1 a b c d sg13_lv_pmos l=0.2u".split()))
