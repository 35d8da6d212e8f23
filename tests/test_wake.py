import math

import numpy as np
import pytest

from budrx.measure import (MeasureError, enable_and_ready, last_unsettled, pattern_phase, ready_margin, wake_worst,
                           woken)

UNIT = 1 / 1.5e9


def alternating(stop, delay=0.3, points=40):
    """A 1010 light lit on even bits from time zero, seen through `delay` bits of path.

    A raised cosine, 1 at the middle of each lit bit and 0 at the middle of each dark one."""
    time = np.arange(int(stop / UNIT * points) + 1) * UNIT / points
    return time, 0.5 + 0.5 * np.cos(np.pi * (time / UNIT - delay - 0.5))


def wake_run(stop, t_enable, tau, delay=0.3, amplitude=1.0):
    """Output that is flat before EN, then a unit swing whose baseline decays from `amplitude` with `tau`."""
    time, lit = alternating(stop, delay)
    after = time > t_enable
    value = np.where(after, lit + amplitude * np.exp(-(time - t_enable) / tau), 0.0)
    return time, value


@pytest.mark.parametrize("delay", [0.3, 1.2])
def test_pattern_phase_finds_the_delay(delay):
    time = np.linspace(0, 60 * UNIT, 60001)
    value = np.cos(np.pi * (time - (delay + 0.5) * UNIT) / UNIT)
    bits = [1, 0] * 10
    assert pattern_phase(time, value, bits, 20 * UNIT, UNIT) == pytest.approx(delay + 0.5, abs=1 / 64)


def test_unsettled_reference_fails():
    bits = [1, 0] * 23
    time, value = alternating(47 * UNIT, delay=0)
    # the last 20 bits still fall by 14% of the swing
    value = value + np.exp(-time / 10e-9)
    with pytest.raises(MeasureError, match="reference bits"):
        last_unsettled(time, value, bits, 0.0, UNIT, 0.5)


def test_reference_just_inside_the_tolerance_passes():
    bits = [1, 0] * 60
    time, value = alternating(121 * UNIT, delay=0)
    # a ramp of 8% over the last 20 bits keeps every reference bit within 5% of their mean
    ramp = 0.08 * np.clip((time - 100 * UNIT) / (20 * UNIT), 0, 1)
    last, swing, _, _ = last_unsettled(time, value + ramp, bits, 0.0, UNIT, 0.5)
    assert swing == pytest.approx(1.0, abs=0.01)


def test_ready_margin_sign():
    assert ready_margin(40e-9, 30e-9) == pytest.approx(10e-9)
    assert ready_margin(30e-9, 40e-9) == pytest.approx(-10e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_wake_worst_picks_the_latest_ready_and_the_least_margin(order):
    delays = dict(list({"20u_early": 26.0, "20u_late": 35.0, "2u_setup": 30.0}.items())[::order])
    margins = dict(list({"20u_early": 4.0, "20u_late": -3.0, "2u_setup": 7.0}.items())[::order])
    assert wake_worst(delays, margins) == (35.0, -3.0)


def test_wake_worst_of_an_unmeasured_margin_is_unknown():
    latest, least = wake_worst({"a": 30.0, "b": 40.0}, {"a": 5.0, "b": math.nan})
    assert latest == 40.0 and math.isnan(least)


def test_wake_worst_refuses_nothing():
    with pytest.raises(MeasureError):
        wake_worst({}, {})


def test_enable_and_ready_take_the_rising_edges():
    time = np.linspace(0, 100e-9, 1001)
    enable = np.where(time > 10e-9, 1.2, 0.0)
    # READY pulses before EN, as an uncleared flip-flop would at power-up, then rises at 50 ns
    ready = np.where(((time > 3e-9) & (time < 6e-9)) | (time > 50e-9), 1.2, 0.0)
    t_enable, t_ready = enable_and_ready(time, enable, ready, 1.2)
    assert t_enable == pytest.approx(10e-9, abs=0.1e-9)
    assert t_ready == pytest.approx(50e-9, abs=0.1e-9)


def test_enable_without_ready_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        enable_and_ready(time, np.where(time > 10e-9, 1.2, 0.0), np.zeros_like(time), 1.2)


def expected_last(t_enable, tau, delay=0.3, phase=None):
    """Sample time of the last lit or dark bit whose baseline error exceeds 5%."""
    phase = delay + 0.5 if phase is None else phase
    index = np.arange(math.ceil(t_enable / UNIT), 200)
    instants = (index + phase) * UNIT
    outside = np.exp(-(instants - t_enable) / tau) > 0.05
    return instants[outside][-1]


@pytest.mark.parametrize("t_ready, sign", [(45e-9, 1), (20e-9, -1)])
def test_woken_margin_of_a_known_decay(t_ready, sign):
    t_enable, tau = 9e-9, 5e-9
    time, value = wake_run(75e-9, t_enable, tau)
    margin, swing, high, low = woken(time, value, t_enable, t_ready, UNIT)
    t_last = expected_last(t_enable, tau)
    assert swing == pytest.approx(1.0, abs=0.01)
    assert low == pytest.approx(0.0, abs=0.01) and high == pytest.approx(1.0, abs=0.01)
    assert np.sign(margin) == sign
    assert margin == pytest.approx(t_ready - t_last, abs=UNIT / 32)


def test_woken_refuses_a_run_that_ends_too_soon_after_ready():
    t_enable, t_ready = 9e-9, 45e-9
    time, value = wake_run(t_ready + 10e-9, t_enable, 2e-9)
    with pytest.raises(MeasureError, match="too soon"):
        woken(time, value, t_enable, t_ready, UNIT)


def test_woken_refuses_an_unsettled_reference():
    t_enable, t_ready = 9e-9, 45e-9
    time, value = wake_run(t_ready + 20e-9, t_enable, 20e-9, amplitude=3.0)
    with pytest.raises(MeasureError, match="reference bits"):
        woken(time, value, t_enable, t_ready, UNIT)


def test_woken_counts_no_bit_before_enable():
    # dark and far off before EN, settled at once after it: the margin runs from the first bit after EN
    t_enable, t_ready = 9e-9, 45e-9
    time, lit = alternating(t_ready + 30e-9, delay=0)
    value = np.where(time > t_enable, lit, 5.0)
    margin, _, _, _ = woken(time, value, t_enable, t_ready, UNIT)
    assert margin == pytest.approx(t_ready - math.ceil(t_enable / UNIT) * UNIT, abs=1e-12)
