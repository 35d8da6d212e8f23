import math
import sys
from pathlib import Path

import numpy as np
import pytest
from waves import printed, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post_settle  # noqa: E402
from post_settle import NODES  # noqa: E402

from budrx.measure import MeasureError  # noqa: E402

T_ENABLE, T_FC = 5e-9, 30e-9
STOP, STEP = 160e-9, 20e-12
TAU, KICK_TAU = 8e-9, 5e-9
BAND = 0.36e-3


def node(index):
    """Final level, starting error and FC kick of each node, all different, half of them negative."""
    sign = 1 if index % 2 else -1
    final = 0.2 + 0.05 * index
    start = sign * (2 + index) * 1e-3
    kick = 0.0 if NODES[index] == "out" else -sign * (0.5 + 0.25 * index) * 1e-3
    return final, start, kick


def error(index, at):
    """A node's distance from its final level at `at`, once the kick has fully risen."""
    _, start, kick = node(index)
    fall = T_ENABLE + T_FC
    kicked = kick * math.exp(-(at - fall) / KICK_TAU) if at > fall + 0.3e-9 else 0.0
    return start * math.exp(-(at - T_ENABLE) / TAU) + kicked


def settle_run(folder):
    """The settle deck's two files, and the figures that they must give.

    Each node settles from EN with TAU, and FC's fall kicks all but OUT, the kick
    rising over 0.2 ns from 0.1 ns after the fall and decaying with KICK_TAU."""
    time = np.arange(round(STOP / STEP) + 1) * STEP
    fall = T_ENABLE + T_FC
    waves, expected = [], {}
    for index, name in enumerate(NODES):
        final, start, kick = node(index)
        since = np.clip(time - T_ENABLE, 0.0, None)
        rise = np.clip((time - fall - 0.1e-9) / 0.2e-9, 0.0, 1.0)
        kicked = kick * rise * np.exp(-np.clip(time - fall, 0.0, None) / KICK_TAU)
        waves.append(final + start * np.exp(-since / TAU) + kicked)
        expected[f"{name}_fc_mv"] = 1e3 * error(index, fall)
        expected[f"{name}_step_mv"] = 1e3 * (error(index, fall + 1e-9) - error(index, fall))
        expected[f"{name}_ready_mv"] = 1e3 * error(index, T_ENABLE + 40e-9)
    write_wrdata(folder / "settle.txt", time, *waves)
    (folder / "settle_times.txt").write_text(f"t_enable = {T_ENABLE:g}\nt_fc = {T_FC:g}\n")
    # OUT leaves the band for the last time where its decay crosses it
    expected["t_band_ns"] = 1e9 * TAU * math.log(abs(node(NODES.index("out"))[1]) / BAND)
    return expected


def run_post_settle(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post_settle.main()
    return printed(capsys.readouterr().out)


def test_post_settle_figures_of_known_decays(tmp_path, monkeypatch, capsys):
    expected = settle_run(tmp_path)
    figures, others = run_post_settle(tmp_path, monkeypatch, capsys)
    assert others == []
    assert list(figures) == list(expected)
    # the last sample outside the band, at most one step before the crossing
    crossing = expected.pop("t_band_ns")
    assert crossing - 1e9 * STEP <= figures.pop("t_band_ns") <= crossing
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


def test_post_settle_ready_is_timed_from_enable(tmp_path, monkeypatch, capsys):
    settle_run(tmp_path)
    figures, _ = run_post_settle(tmp_path, monkeypatch, capsys)
    start = node(NODES.index("out"))[1]
    assert figures["out_ready_mv"] == pytest.approx(1e3 * start * math.exp(-40e-9 / TAU), rel=1e-5)


@pytest.mark.parametrize("file, change", [
    ("settle.txt", "missing"),
    ("settle.txt", "garbled"),
    ("settle.txt", "one node short"),
    ("settle_times.txt", "missing"),
    ("settle_times.txt", "garbled"),
    ("settle.txt", "still moving"),
])
def test_post_settle_refuses_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys, file, change):
    settle_run(tmp_path)
    path = tmp_path / file
    if change == "missing":
        path.unlink()
    elif change == "garbled" and file == "settle.txt":
        path.write_text(path.read_text().replace("e-", "e_", 3))
    elif change == "garbled":
        path.write_text("t_enable = 5e-09\nt_fc = thirty\n")
    elif change == "one node short":
        rows = np.loadtxt(path)
        np.savetxt(path, rows[:, :-2], fmt="%.17g")
    else:
        rows = np.loadtxt(path)
        rows[-1, 1] += 1e-3
        np.savetxt(path, rows, fmt="%.17g")
    # a missing file or an unreadable number stops the script all the same
    with pytest.raises((MeasureError, OSError, ValueError)):
        run_post_settle(tmp_path, monkeypatch, capsys)
    assert printed(capsys.readouterr().out)[0] == {}
