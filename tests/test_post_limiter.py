import sys
from pathlib import Path

import numpy as np
import pytest
from waves import UNIT, edge, printed, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post_limiter  # noqa: E402

from budrx.measure import MeasureError, decisions, prbs7  # noqa: E402

LIGHT_START, T_ENABLE, T_READY = 1e-9, 2e-9, 45.2e-9
LIMITED, FRONT, THRESHOLD_ERROR = 0.3, 7.2e-3, 0.5e-3
# bits of delay to the limited output's edges, the extra delay of an edge after a run
# of three or more equal bits, and the length of each edge
DELAY, LATE, RISE = 1.3, 0.25, 1 / 128


def stepped(time, bits, levels, delay, late=0.0):
    """Levels that change at each bit's edge, `delay` bits in, later by `late` after a run."""
    knots, values = [0.0], [levels[bits[0]]]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        run = index >= 3 and bits[index - 1] == bits[index - 2] == bits[index - 3]
        begin = LIGHT_START + (index + delay + (late if run else 0.0)) * UNIT
        knots += [begin, begin + RISE * UNIT]
        values += [levels[bits[index - 1]], levels[bits[index]]]
    return np.interp(time, knots, values)


def lane_run(folder, invert=False):
    bits = prbs7(260)
    time = np.linspace(0, LIGHT_START + 258 * UNIT, 128 * 258 + 1)
    limited = stepped(time, bits, {0: -LIMITED, 1: LIMITED}, DELAY, LATE)
    if invert:
        limited = -limited
    front = stepped(time, bits, {0: 0.0, 1: FRONT}, 0.4)
    middle = FRONT / 2 + THRESHOLD_ERROR
    current = np.where(time < 30e-9, 6e-3, 2e-3)
    vectors = [0.9 + limited / 2, 0.9 - limited / 2, 1.0 + front / 2, 1.0 - front / 2,
               edge(time, T_ENABLE), edge(time, T_READY), current,
               np.full_like(time, 1.0 + middle / 2), np.full_like(time, 1.0 - middle / 2)]
    write_wrdata(folder / "limiter.txt", time, *vectors)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(sys, "argv", ["post_limiter.py", "limiter.txt", "--start", "1"])
    post_limiter.main()
    return printed(capsys.readouterr().out)


def test_limited_lane(tmp_path, monkeypatch, capsys):
    lane_run(tmp_path)
    figures, others = run_post(tmp_path, monkeypatch, capsys)
    assert not others
    assert figures["lim_errors"] == 0
    # open from the late edges' end to the next edges, less the grid of 1/64 bit
    assert figures["lim_eye_ui"] == pytest.approx(1 - LATE - RISE, abs=1.5 / 64)
    assert figures["lim_margin_mv"] == pytest.approx(1e3 * LIMITED, rel=1e-6)
    assert figures["lim_swing_mv"] == pytest.approx(2e3 * LIMITED, rel=1e-6)
    assert figures["lim_power_mw"] == pytest.approx(1.2 * 2.0, rel=1e-6)
    assert figures["lim_threshold_error_mv"] == pytest.approx(1e3 * THRESHOLD_ERROR, rel=1e-3)
    assert figures["lim_input_swing_mv"] == pytest.approx(1e3 * FRONT, rel=1e-6)
    assert figures["t_ready_ns"] == pytest.approx(1e9 * (T_READY - T_ENABLE), rel=1e-6)


def test_inverted_lane_closes(tmp_path, monkeypatch, capsys):
    lane_run(tmp_path, invert=True)
    figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert figures["lim_eye_ui"] == 0
    assert figures["lim_errors"] > 40
    assert figures["lim_margin_mv"] == pytest.approx(-1e3 * LIMITED, rel=1e-6)


def test_sampler_centre_and_one_wrong_bit():
    bits = prbs7(140)
    time = np.linspace(0, 142 * UNIT, 128 * 142 + 1)
    value = stepped(time, bits, {0: -1.0, 1: 1.0}, 0.5)
    result = decisions(time, value, bits[:127], LIGHT_START, UNIT, span=2)
    assert result["errors"] == 0
    assert result["eye_ui"] == pytest.approx(1 - RISE, abs=1.5 / 64)
    # the eye runs from 0.5 to 1.5 bits, so the sampler sits near its middle
    assert result["phase"] == pytest.approx(1.0, abs=1.5 / 64)
    # one bit of the wrong sign, wherever it is sampled, leaves one error and no eye
    wrong = (time > LIGHT_START + 40.5 * UNIT) & (time < LIGHT_START + 41.5 * UNIT)
    flipped = np.where(wrong, -value, value)
    result = decisions(time, flipped, bits[:127], LIGHT_START, UNIT, span=2)
    assert result["eye_ui"] == 0
    assert result["errors"] == 1


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    lane_run(tmp_path)
    path = tmp_path / "limiter.txt"
    rows = np.loadtxt(path)
    np.savetxt(path, rows[: len(rows) // 2], fmt="%.17g")
    with pytest.raises(MeasureError):
        run_post(tmp_path, monkeypatch, capsys)
