import math

import numpy as np
import pytest

from budrx.measure import MeasureError, crossing_ratio, double_injection, phase_margin


def probe_runs(gain, source, load):
    """Both probe runs on a loop of a controlled source -gain*v(x) behind `source` ohms into `load` ohms."""
    voltage = 1 / (1 + gain + source / load)
    node = 1 / (1 / load + (1 + gain) / source)
    current = node * (1 + gain) / source
    return voltage, current


@pytest.mark.parametrize("source, load", [(100.0, 1000.0), (1000.0, 100.0), (1.0, 1e6), (1e6, 1.0)])
def test_double_injection_recovers_a_known_loop(source, load):
    gain = 10 * np.exp(-1j * np.radians(30))
    voltage, current = probe_runs(gain, source, load)
    expected = gain * load / (load + source)
    assert double_injection(voltage, current) == pytest.approx(expected, rel=1e-9)


def test_double_injection_keeps_the_sign_of_a_positive_loop():
    voltage, current = probe_runs(-0.3, 50.0, 2000.0)
    assert double_injection(voltage, current).real == pytest.approx(-0.3 * 2000 / 2050, rel=1e-9)


def test_phase_margin_of_one_pole():
    frequency = np.logspace(4, 10, 6001)
    loop = 10 / (1 + 1j * frequency / 1e6)
    margin, crossing = phase_margin(frequency, loop)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.05)
    assert crossing == pytest.approx(math.sqrt(99) * 1e6, rel=1e-3)


def test_phase_margin_of_two_poles_is_the_smaller():
    frequency = np.logspace(4, 11, 7001)
    one = 10 / (1 + 1j * frequency / 1e6)
    two = one / (1 + 1j * frequency / 1e7)
    assert phase_margin(frequency, two)[0] < phase_margin(frequency, one)[0] - 20


def test_phase_margin_of_a_weak_loop():
    frequency = np.logspace(4, 10, 100)
    assert phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6)) == (180.0, None)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(4, 6, 100)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 100 / (1 + 1j * frequency / 1e8))


def two_crossings(first, second):
    """A loop that falls through one at 1 MHz with phase margin `first`, rises, and falls through again at 100 MHz."""
    frequency = np.logspace(5, 9, 401)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [5, 6, 7, 8, 9], [1, 0, -0.5, 0, -1])
    phase = np.interp(decade, [5, 6, 7, 8, 9], [-90, first - 180, -100, second - 180, -200])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_phase_margin_of_two_crossings_is_the_least(first, second):
    frequency, loop = two_crossings(first, second)
    margin, crossing = phase_margin(frequency, loop)
    assert margin == pytest.approx(min(first, second), abs=0.5)
    assert crossing == pytest.approx(1e6 if first < second else 1e8, rel=0.02)


def test_crossing_ratio_is_the_first_over_the_second():
    figures = {"replica_tia_crossing_ghz": 0.7, "core_tia_crossing_ghz": 0.8}
    assert crossing_ratio(figures, "replica_tia_crossing_ghz", "core_tia_crossing_ghz") == pytest.approx(0.875)
    assert crossing_ratio(figures, "core_tia_crossing_ghz", "replica_tia_crossing_ghz") == pytest.approx(8 / 7)


@pytest.mark.parametrize("value", [None, 0.0, -0.5, float("nan")])
def test_crossing_ratio_needs_both_crossings(value):
    figures = {"core_fvf_crossing_ghz": 1.35}
    if value is not None:
        figures["core_tia_crossing_ghz"] = value
    with pytest.raises(MeasureError):
        crossing_ratio(figures, "core_fvf_crossing_ghz", "core_tia_crossing_ghz")
