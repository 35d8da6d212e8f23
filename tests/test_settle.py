import math

import numpy as np
import pytest

from budrx.measure import MeasureError, final_value, last_outside

TAU = 5e-9


def decay(start=1e-3, final=0.25, end=300e-9):
    time = np.linspace(0, end, 30001)
    return time, final + start * np.exp(-time / TAU)


def test_final_value_of_a_settled_decay():
    time, value = decay()
    assert final_value(time, value, 20e-9, 1e-6) == pytest.approx(0.25, abs=1e-9)


def test_final_value_refuses_a_moving_tail():
    time, value = decay(end=30e-9)
    with pytest.raises(MeasureError):
        final_value(time, value, 20e-9, 1e-6)


def test_final_value_refuses_a_short_run():
    time, value = decay(end=10e-9)
    with pytest.raises(MeasureError):
        final_value(time, value, 20e-9, 1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_last_outside_of_a_decay(sign):
    time, value = decay(start=sign * 1e-3)
    expected = TAU * math.log(1e-3 / 0.36e-3)
    assert last_outside(time, value, 0.25, 0.36e-3, 0.0) == pytest.approx(expected, abs=0.02e-9)


def test_last_outside_counts_only_after_its_start():
    time, value = decay()
    assert last_outside(time, value, 0.25, 0.36e-3, 20e-9) == 20e-9


def test_last_outside_takes_the_last_excursion():
    time, value = decay()
    value = value + 1e-3 * ((time > 100e-9) & (time < 101e-9))
    assert last_outside(time, value, 0.25, 0.36e-3, 0.0) == pytest.approx(101e-9, abs=0.02e-9)


@pytest.mark.parametrize("ripple, moving", [(0.5e-6, False), (1.5e-6, True)])
def test_final_value_holds_its_tolerance_exactly(ripple, moving):
    time = np.linspace(0, 100e-9, 10001)
    value = 0.25 + 0.5 * ripple * np.sign(np.sin(2 * np.pi * time / 3.3e-9) + 1e-12)
    if moving:
        with pytest.raises(MeasureError):
            final_value(time, value, 20e-9, 1e-6)
    else:
        assert final_value(time, value, 20e-9, 1e-6) == pytest.approx(0.25, abs=2e-8)


def test_settle_times_are_read(tmp_path):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    from post_settle import times
    path = tmp_path / "settle_times.txt"
    path.write_text("t_enable = 2e-09\nt_fc = 3e-08\n")
    assert times(path) == (2e-9, 30e-9)
    path.write_text("t_enable = 2e-09\n")
    with pytest.raises(MeasureError):
        times(path)
    path.write_text("t_enable = 2e-09\nt_fc = 3e-08\nstray\n")
    with pytest.raises(MeasureError):
        times(path)
