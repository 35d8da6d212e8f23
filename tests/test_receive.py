from itertools import groupby

import numpy as np
import pytest

from budrx.measure import (MeasureError, dark_ratio, eye, first_whole_bit, prbs7, received, settled_levels,
                           supply_current, supply_power)

UNIT = 1 / 1.5e9


def stepped(levels, start, unit=UNIT, points=20):
    """Levels held for one bit each from `start`, and zero before it."""
    lead = int(round(start / unit * points))
    value = np.concatenate((np.zeros(lead), np.repeat(levels, points)))
    time = np.arange(value.size + 1) * unit / points
    return time, np.append(value, value[-1])


def test_first_whole_bit():
    start = 1e-9
    assert first_whole_bit(start + 10.3 * UNIT, start, UNIT) == 11
    assert first_whole_bit(start + 10 * UNIT, start, UNIT) == 10
    assert first_whole_bit(start, start, UNIT) == 0


def test_first_whole_bit_refuses_an_instant_before_the_light():
    with pytest.raises(MeasureError):
        first_whole_bit(0.5e-9, 1e-9, UNIT)


def test_dark_ratio():
    assert dark_ratio(0.1, 0.4) == pytest.approx(0.25)
    assert dark_ratio(-0.1, 0.4) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        dark_ratio(0.1, 0.0)


def test_settled_levels_take_runs_of_five_or_more():
    bits = prbs7(127)
    runs = [(bit, len(list(group))) for bit, group in groupby(bits)]
    # the last bit of each run sits at its value plus a hundredth of its run's length
    samples = np.concatenate([np.full(length, bit + 0.01 * length) for bit, length in runs])
    high, low = settled_levels(samples, bits)
    ones = [length for bit, length in runs if bit and length >= 5]
    zeros = [length for bit, length in runs if not bit and length >= 5]
    assert high == pytest.approx(1 + 0.01 * np.mean(ones))
    assert low == pytest.approx(0.01 * np.mean(zeros))
    assert sorted(ones) == [5, 7] and sorted(zeros) == [5, 6]


def light(bits, high=1.0, low=0.1, overshoot=0.2):
    """Levels of a PRBS with a first bit after each change that overshoots by `overshoot`."""
    levels = []
    for index, bit in enumerate(bits):
        level = high if bit else low
        if index and bit != bits[index - 1]:
            level += overshoot if bit else -overshoot
        levels.append(level)
    return np.array(levels)


def test_received_judges_from_the_first_whole_bit_after_ready():
    start, first = 1e-9, 60
    bits = prbs7(first + 127 + 2)
    levels = light(bits)
    # before READY the output is still far off, low on ones and high on zeros
    levels[:first] = np.where(np.array(bits[:first]) == 1, 0.3, 0.9)
    time, value = stepped(levels, start)
    t_ready = start + (first - 0.4) * UNIT
    figures, window = received(time, value, t_ready, start, UNIT, 127, 508)
    assert window == pytest.approx((start + first * UNIT, start + (first + 127) * UNIT))
    assert figures["swing_mv"] == pytest.approx(900.0)
    assert figures["eye_mv"] == pytest.approx(900.0)
    assert figures["eye_ratio"] == pytest.approx(1.0)
    assert figures["one_mv"] == pytest.approx(1000.0)
    assert figures["zero_mv"] == pytest.approx(100.0)
    assert figures["dark_ratio"] == pytest.approx(100.0 / 900.0)


def test_received_refuses_a_window_past_the_stimulus():
    bits = prbs7(200)
    time, value = stepped(light(bits), 1e-9)
    with pytest.raises(MeasureError):
        received(time, value, 1e-9 + 60.5 * UNIT, 1e-9, UNIT, 127, 150)


def test_received_refuses_a_run_that_ends_too_soon():
    bits = prbs7(150)
    time, value = stepped(light(bits), 1e-9)
    with pytest.raises(MeasureError):
        received(time, value, 1e-9 + 60.5 * UNIT, 1e-9, UNIT, 127, 508)


def supplies(stop=100e-9, points=1001):
    time = np.linspace(0, stop, points)
    idda = np.where(time < 50e-9, -1e-3, -4e-3)
    iddd = np.full_like(time, -1e-5)
    return time, [idda, iddd]


def test_supply_current_of_both_supplies():
    time, currents = supplies()
    assert supply_current(time, currents, (60e-9, 90e-9)) == pytest.approx(4.01e-3, rel=1e-6)
    # a window across the step weighs each part by its length
    assert supply_current(time, currents, (40e-9, 60e-9)) == pytest.approx(2.51e-3, rel=5e-3)


def test_supply_power():
    time, currents = supplies()
    assert supply_power(time, currents, 1.2, (60e-9, 90e-9)) == pytest.approx(1.2 * 4.01e-3, rel=1e-6)


def test_supply_current_refuses_current_taken_back():
    time, currents = supplies()
    with pytest.raises(MeasureError):
        supply_current(time, [-current for current in currents], (60e-9, 90e-9))


@pytest.mark.parametrize("window", [(60e-9, 120e-9), (-1e-9, 10e-9), (50e-9, 50e-9)])
def test_supply_current_refuses_a_window_outside_the_run(window):
    time, currents = supplies()
    with pytest.raises(MeasureError):
        supply_current(time, currents, window)


def test_eye_ignores_the_dark_offset_in_its_ratio():
    bits = prbs7(127)
    time, value = stepped(light(bits, overshoot=0.0), 0.0)
    result = eye(time, value, bits, 0.0, UNIT)
    assert result["ratio"] == pytest.approx(1.0) and result["low"] == pytest.approx(0.1)
