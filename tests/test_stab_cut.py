import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from stab import LOOPS, break_loop  # noqa: E402

from budrx.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CUTS = {name: cuts for name, cuts, _ in LOOPS}


def cut(case, loop):
    """The pins moved onto stab_x as (device, pin index), the net that the probe returns to, and the tia's lines."""
    text = break_loop((CASES / case).read_text(), CUTS[loop])
    lines = text.splitlines()
    top = lines[lines.index(next(line for line in lines if line.startswith(".subckt tia "))):]
    pins = {(words[0], index - 1) for words in map(str.split, top)
            for index, word in enumerate(words) if word == "stab_x" and index > 0 and words[0][0] in "xX"}
    probe = [line.split() for line in top if line.startswith("vstab ")]
    assert len(probe) == 1 and probe[0][1] == "stab_x"
    assert top[-1] == ".ends tia"
    return pins, probe[0][2], top


SCHEMATIC = {
    "core_tia": ({("xrf_xcore", 0)}, "OUT"),
    "core_fvf": ({("xm4_xcore", 1), ("xm3_xcore", 1)}, "Y"),
    "core_mirror": ({("xm3_xcore", 1)}, "Y"),
    "replica_tia": ({("xrfa_xreplica", 0)}, "OUTR"),
    "replica_fvf": ({("xm4_xreplica", 1), ("xm3_xreplica", 1)}, "YR"),
    "replica_mirror": ({("xm3_xreplica", 1)}, "YR"),
}

EXTRACTED = {
    "core_tia": ({("X20", 0)}, "OUT"),
    "core_fvf": ({("X10", 1), ("X11", 1), ("X12", 1), ("X13", 1), ("X14", 1)}, "Y"),
    "core_mirror": ({("X12", 1), ("X13", 1), ("X14", 1)}, "Y"),
    "replica_tia": ({("X33", 0)}, "OUTR"),
    "replica_fvf": ({("X30", 1), ("X31", 1), ("X32", 1)}, "YR"),
    "replica_mirror": ({("X31", 1), ("X32", 1)}, "YR"),
}


def test_every_loop_has_a_known_answer():
    assert set(CUTS) == set(SCHEMATIC) == set(EXTRACTED)


@pytest.mark.parametrize("loop", sorted(SCHEMATIC))
def test_schematic_is_flattened_and_cut(loop):
    pins, driver, top = cut("stab_schematic.spice", loop)
    assert (pins, driver) == SCHEMATIC[loop]
    assert "xm3c_xcore X VCN D3 VSS sg13_lv_nmos w=12u l=0.13u ng=4" in top
    assert not any(line.split()[-1] in ("tia_core", "tia_replica") for line in top)


@pytest.mark.parametrize("loop", sorted(EXTRACTED))
def test_extracted_fingers_and_segments(loop):
    pins, driver, top = cut("stab_extracted.spice", loop)
    assert (pins, driver) == EXTRACTED[loop]
    capacitors = [line for line in top if line.startswith("C")]
    assert len(capacitors) == 4 and not any("stab_x" in line for line in capacitors)


def test_far_segments_of_a_chain_stay():
    _, _, top = cut("stab_extracted.spice", "core_tia")
    assert "X21 a_12_40# a_12_80# VSS rsil w=0.5u l=42u" in top
    assert "X22 IN a_12_80# VSS rsil w=0.5u l=42u" in top


@pytest.mark.parametrize("loop", ["core_fvf", "core_mirror"])
def test_missing_mirror_fails(loop):
    with pytest.raises(MeasureError, match="D3"):
        cut("stab_missing.spice", loop)


def test_missing_case_still_cuts_what_it_has():
    pins, driver, _ = cut("stab_missing.spice", "core_tia")
    assert (pins, driver) == ({("X20", 0)}, "OUT")


def test_branched_chain_is_no_feedback_resistor():
    with pytest.raises(MeasureError, match="rsil"):
        cut("stab_branched.spice", "core_tia")


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError, match=".ends"):
        cut("stab_garbled.spice", "core_tia")
