import math
import sys
from pathlib import Path

import numpy as np
import pytest
from waves import (POINTS, UNIT, bump, decay, edge, grid, last_unsettled_bit, printed, wake,
                   write_wrdata)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post_wake  # noqa: E402
from post_wake import power_down_current  # noqa: E402

from budrx.measure import MeasureError  # noqa: E402


def write_run(path, time, enable, idda, iddd):
    rows = np.column_stack([time, enable, time, idda, time, iddd])
    np.savetxt(path, rows)
    return path


def power_down(tmp_path, fall=60e-9, stop=700e-9, rise=None):
    time = np.linspace(0, stop, 2201)
    enable = np.where((time > 9e-9) & (time < fall), 1.2, 0.0)
    if rise is not None:
        enable[time > rise] = 1.2
    active = (time < fall + 5e-9)
    idda = np.where(active, -5e-3, -1e-9)
    iddd = np.where(active, -1e-5, -2e-9)
    return write_run(tmp_path / "wake_pd.txt", time, enable, idda, iddd)


def test_power_down_current_of_both_supplies(tmp_path):
    assert power_down_current(power_down(tmp_path), 1.2) == pytest.approx(3e-9, rel=1e-6)


def test_power_down_current_refuses_an_enable_that_rises_again(tmp_path):
    with pytest.raises(MeasureError):
        power_down_current(power_down(tmp_path, rise=650e-9), 1.2)


def test_power_down_current_refuses_a_short_power_down(tmp_path):
    with pytest.raises(MeasureError):
        power_down_current(power_down(tmp_path, fall=200e-9), 1.2)


def test_power_down_current_refuses_a_run_that_never_powers_down(tmp_path):
    time = np.linspace(0, 700e-9, 101)
    path = write_run(tmp_path / "wake_pd.txt", time, np.full_like(time, 1.2), -np.ones_like(time), -np.ones_like(time))
    with pytest.raises(MeasureError):
        power_down_current(path, 1.2)


def test_power_down_current_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "wake_pd.txt"
    path.write_text("0 0 0 1\n1e-9 0 1e-9 1\n")
    with pytest.raises(MeasureError):
        power_down_current(path, 1.2)


# post_wake's main on six synthetic wakes and a power-down
SWINGS = {"20u": (80e-3, 3e-3), "2u": (8e-3, 0.5e-3)}


def reference_start(stop, reference=20, span=2):
    return (math.floor(stop / UNIT + 1e-6) - span - reference) * UNIT


def wake_runs():
    """Each run's EN, READY, end and error in units of the swing.

    The latest READY (20u_late) and the least margin (20u_setup, negative through a kick
    after READY) sit inside the loop's order, and 2u_setup has READY exactly at the first
    of the reference bits, which the measure accepts."""
    runs = {
        "20u_early": (2.0e-9, 43.0e-9, 60e-9, decay(2.0e-9, 1.0, 3e-9)),
        "20u_late": (2.3e-9, 47.8e-9, 65e-9, decay(2.3e-9, 2.0, 4e-9)),
        "20u_setup": (2.05e-9, 42.1e-9, 67e-9,
                      lambda time: decay(2.05e-9, 1.0, 3e-9)(time) + bump(44.0e-9, 0.3, 1.0e-9)(time)),
        "2u_early": (2.0e-9, 44.0e-9, 61e-9, decay(2.0e-9, 1.0, 4e-9)),
        "2u_late": (2.3e-9, 46.3e-9, 63e-9, decay(2.3e-9, 0.5, 3.5e-9)),
    }
    stop = 88.5 * UNIT
    runs["2u_setup"] = (2.05e-9, reference_start(stop), stop, decay(2.05e-9, 1.0, 2e-9))
    return runs


def power_down_run(folder):
    """EN falls at 60 ns; the analog supply's leakage then decays from 33 nA to 3 nA with 150 ns."""
    time = np.linspace(0, 700e-9, 7001)
    enable = edge(time, 9e-9) - edge(time, 60e-9)
    active = time < 65e-9
    idda = np.where(active, -5e-3, -(3e-9 + 30e-9 * np.exp(-(time - 65e-9) / 150e-9)))
    iddd = np.where(active, -1e-5, -2e-9)
    write_wrdata(folder / "wake_pd.txt", time, enable, idda, iddd)
    window = 100e-9
    begin, end = 700e-9 - window, 700e-9
    decayed = 30e-9 * 150e-9 / window * (math.exp(-(begin - 65e-9) / 150e-9) - math.exp(-(end - 65e-9) / 150e-9))
    return 5e-9 + decayed


def write_wakes(folder, runs):
    expected = {}
    for name, (t_enable, t_ready, stop, error) in runs.items():
        swing, dark = SWINGS[name.split("_")[0]]
        time = grid(stop, t_enable, t_ready)
        differential = wake(time, t_enable, swing, dark, error)
        common = 0.6
        write_wrdata(folder / f"wake_{name}.txt", time, common + differential / 2, common - differential / 2,
                     edge(time, t_enable), edge(time, t_ready))
        t_last = last_unsettled_bit(t_enable, stop, error)
        expected[name] = {"t_ready": 1e9 * (t_ready - t_enable), "margin": 1e9 * (t_ready - t_last),
                          "swing": 1e3 * swing, "one": 1e3 * (swing + dark), "zero": 1e3 * dark}
    return expected


def run_post_wake(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post_wake.main()
    return printed(capsys.readouterr().out)


def test_post_wake_figures_of_known_wakes(tmp_path, monkeypatch, capsys):
    runs = wake_runs()
    expected = write_wakes(tmp_path, runs)
    current = power_down_run(tmp_path)
    figures, others = run_post_wake(tmp_path, monkeypatch, capsys)
    assert others == []
    names = ["i_pd_ua"]
    for name in runs:
        names += [f"t_ready_{name}_ns", f"margin_{name}_ns", f"swing_{name}_mv", f"one_{name}_mv", f"zero_{name}_mv"]
    assert list(figures) == ["t_ready_ns", "ready_margin_ns"] + names

    assert figures["i_pd_ua"] == pytest.approx(1e6 * current, rel=1e-5)
    for name, values in expected.items():
        assert figures[f"t_ready_{name}_ns"] == pytest.approx(values["t_ready"], rel=1e-5)
        assert figures[f"margin_{name}_ns"] == pytest.approx(values["margin"], rel=1e-5, abs=1e-5)
        assert figures[f"swing_{name}_mv"] == pytest.approx(values["swing"], rel=1e-3)
        assert figures[f"one_{name}_mv"] == pytest.approx(values["one"], rel=1e-3)
        assert figures[f"zero_{name}_mv"] == pytest.approx(values["zero"], rel=1e-3)
    assert figures["t_ready_ns"] == pytest.approx(45.5, rel=1e-5)
    assert figures["ready_margin_ns"] == pytest.approx(expected["20u_setup"]["margin"], rel=1e-5)
    assert figures["ready_margin_ns"] < -1.5


def test_post_wake_margin_with_ready_at_the_reference_bits(tmp_path, monkeypatch, capsys):
    # READY exactly at the first reference bit is a measured margin; one step later is none
    runs = wake_runs()
    write_wakes(tmp_path, runs)
    power_down_run(tmp_path)
    figures, others = run_post_wake(tmp_path, monkeypatch, capsys)
    assert math.isfinite(figures["margin_2u_setup_ns"]) and others == []
    t_enable, t_ready, stop, error = runs["2u_setup"]
    runs = {"2u_setup": (t_enable, t_ready + UNIT / POINTS, stop, error)}
    write_wakes(tmp_path, runs)
    figures, others = run_post_wake(tmp_path, monkeypatch, capsys)
    assert math.isnan(figures["margin_2u_setup_ns"]) and math.isnan(figures["ready_margin_ns"])
    assert [line for line in others if line.startswith("wake_2u_setup.txt: no READY margin")] == others != []


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "power_down"])
def test_post_wake_refuses_a_missing_or_garbled_run(tmp_path, monkeypatch, capsys, damage):
    write_wakes(tmp_path, wake_runs())
    power_down_run(tmp_path)
    run = tmp_path / "wake_2u_late.txt"
    if damage == "missing":
        run.unlink()
    elif damage == "garbled":
        run.write_text(run.read_text().replace("e-", "x-", 1))
    elif damage == "short":
        # three vectors where the deck writes four
        rows = np.loadtxt(run)
        np.savetxt(run, rows[:, :6])
    else:
        (tmp_path / "wake_pd.txt").write_text("0 1.2 0 -1e-3 0 -1e-5\n")
    with pytest.raises(MeasureError):
        run_post_wake(tmp_path, monkeypatch, capsys)
    assert printed(capsys.readouterr().out)[0] == {}
