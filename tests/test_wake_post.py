import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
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
