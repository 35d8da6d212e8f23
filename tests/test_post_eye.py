import sys
from pathlib import Path

import numpy as np
import pytest
from waves import UNIT, edge, printed, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post_eye  # noqa: E402

from budrx.measure import MeasureError, prbs7  # noqa: E402

LIGHT_START, T_ENABLE, T_READY = 1e-9, 2e-9, 45.2e-9
SWING, DARK = 10e-3, 1.5e-3
# bits of path delay, and the length of each edge between bits
DELAY, RISE = 0.3, 1 / 32


def levels(bits):
    """A one after a zero reaches 0.8 of the swing, a zero after a one stays 0.2 above the dark level."""
    levels = []
    for index, bit in enumerate(bits):
        previous = bits[index - 1] if index else bit
        level = (1.0 if previous else 0.8) if bit else (0.0 if not previous else 0.2)
        levels.append(DARK + SWING * level)
    return np.array(levels)


def received_run(folder, name="rx.txt", power=True):
    """The eye or receive deck's file, and the figures that the post must give for it."""
    bits = prbs7(200)
    value = levels(bits)
    # each level from DELAY into its bit, with a short linear edge from the one before
    corners = LIGHT_START + (np.arange(len(bits)) + DELAY) * UNIT
    knots = np.ravel(np.column_stack([corners, corners + RISE * UNIT]))
    knot_values = np.ravel(np.column_stack([np.r_[0.0, value[:-1]], value]))
    time = np.linspace(0, LIGHT_START + (len(bits) + 1) * UNIT, 20 * (len(bits) + 3) + 1)
    time = np.union1d(time, knots[knots < time[-1]])
    differential = np.interp(time, knots, knot_values, left=0.0)
    vectors = [0.6 + differential / 2, 0.6 - differential / 2, edge(time, T_ENABLE), edge(time, T_READY)]
    if power:
        # a wake-up surge before READY, which the window of the judged bits leaves out
        vectors += [np.where(time < 30e-9, -8e-3, -2e-3), np.full_like(time, -0.5e-3)]
    write_wrdata(folder / name, time, *vectors)
    figures = {"eye_ratio": 0.6, "eye_mv": 1e3 * 0.6 * SWING, "swing_mv": 1e3 * SWING, "one_mv": 1e3 * (SWING + DARK),
               "zero_mv": 1e3 * DARK, "dark_ratio": DARK / SWING, "t_ready_ns": 1e9 * (T_READY - T_ENABLE)}
    if power:
        figures["p_active_mw"] = 1.2 * 2.5
    return figures


def run_post_eye(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(sys, "argv", ["post_eye.py", *arguments])
    post_eye.main()
    return printed(capsys.readouterr().out)


@pytest.mark.parametrize("name, power", [("rx.txt", True), ("eye.txt", False)])
def test_post_eye_figures_of_a_known_pattern(tmp_path, monkeypatch, capsys, name, power):
    expected = received_run(tmp_path, name, power)
    arguments = [name, "--start", "1"] + (["--power"] if power else [])
    figures, others = run_post_eye(tmp_path, monkeypatch, capsys, *arguments)
    assert others == []
    assert list(figures) == list(expected)
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, rel=1e-5), figure


@pytest.mark.parametrize("damage", ["missing", "garbled", "no power", "no ready", "charging"])
def test_post_eye_refuses_a_missing_or_garbled_run(tmp_path, monkeypatch, capsys, damage):
    received_run(tmp_path, power=damage != "no power")
    path = tmp_path / "rx.txt"
    rows = np.loadtxt(path)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-", "e+-", 1))
    elif damage == "no ready":
        rows[:, 7] = 0.0
        np.savetxt(path, rows, fmt="%.17g")
    elif damage == "charging":
        # supplies that take current back
        rows[:, [9, 11]] *= -1
        np.savetxt(path, rows, fmt="%.17g")
    with pytest.raises(MeasureError):
        run_post_eye(tmp_path, monkeypatch, capsys, "rx.txt", "--power", "--start", "1")
    assert printed(capsys.readouterr().out)[0] == {}
