import math

import numpy as np
import pytest

from budrx.measure import (MeasureError, crossing, eye, last_unsettled, noise_average, noise_integrated, noise_ratio,
                           prbs7, read_ac, read_wrdata, referred_to_input, worst)

UNIT = 1 / 1.5e9


def stepped(bits, levels, unit=UNIT, points=20):
    time = np.arange(len(bits) * points + 1) * unit / points
    value = np.repeat(levels, points)
    return time, np.append(value, value[-1])


def isi_levels(bits):
    levels = []
    for index, bit in enumerate(bits):
        previous = bits[index - 1] if index else bit
        if bit:
            levels.append(1.0 if previous else 0.8)
        else:
            levels.append(0.0 if not previous else 0.2)
    return np.array(levels)


def test_prbs7_period_and_runs():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    text = "".join(map(str, bits[:127] * 2))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_eye_of_known_opening():
    bits = prbs7(127)
    time, value = stepped(bits, isi_levels(bits))
    result = eye(time, value, bits, 0.0, UNIT)
    assert result["eye"] == pytest.approx(0.6)
    assert result["swing"] == pytest.approx(1.0)
    assert result["ratio"] == pytest.approx(0.6)


def test_eye_scales_with_swing_not_offset():
    bits = prbs7(127)
    time, value = stepped(bits, isi_levels(bits))
    result = eye(time, 0.5 * value + 0.3, bits, 0.0, UNIT)
    assert result["eye"] == pytest.approx(0.3)
    assert result["ratio"] == pytest.approx(0.6)


def test_eye_swapped_polarity_fails():
    bits = prbs7(127)
    time, value = stepped(bits, isi_levels(bits))
    with pytest.raises(MeasureError):
        eye(time, -value, bits, 0.0, UNIT)


def test_eye_of_shifted_pattern_is_closed():
    bits = prbs7(127)
    time, value = stepped(bits, isi_levels(bits))
    shifted = bits[1:] + bits[:1]
    assert eye(time, value, shifted, 0.0, UNIT)["ratio"] < 0


def test_settling_of_drifting_baseline():
    bits = [1, 0] * 60
    tau = 10e-9
    time, value = stepped(bits, np.array(bits, dtype=float))
    value = value + np.exp(-time / tau)
    last, swing, _, _ = last_unsettled(time, value, bits, 0.0, UNIT, 0.5)
    expected = tau * math.log(1 / 0.05)
    assert swing == pytest.approx(1.0, abs=1e-3)
    assert expected - UNIT < last <= expected


def test_settling_of_growing_swing():
    bits = [1, 0] * 60
    tau = 4e-9
    time, value = stepped(bits, np.array(bits, dtype=float))
    value = value * (1 - np.exp(-time / tau))
    last, _, _, _ = last_unsettled(time, value, bits, 0.0, UNIT, 0.5)
    expected = tau * math.log(1 / 0.05)
    # only every second bit is high, so the last miss can lie two bits early
    assert expected - 2 * UNIT < last <= expected


def test_settled_pattern_reports_its_start():
    bits = [1, 0] * 40
    time, value = stepped(bits, np.array(bits, dtype=float))
    last, _, _, _ = last_unsettled(time, value, bits, 0.0, UNIT, 0.5)
    assert last == 0.0


def test_noise_average_flat():
    frequency = np.logspace(6, 10, 401)
    density = np.full_like(frequency, 5e-12)
    assert noise_average(frequency, density, 1e7, 1e9) == pytest.approx(5e-12, rel=1e-9)


def test_noise_average_rising():
    frequency = np.logspace(7, 9, 4001)
    slope = 4e-21
    density = slope * frequency
    expected = slope * math.sqrt((1e9 ** 3 - 1e7 ** 3) / (3 * (1e9 - 1e7)))
    assert noise_average(frequency, density, 1e7, 1e9) == pytest.approx(expected, rel=1e-3)


def test_noise_average_needs_the_whole_band():
    frequency = np.logspace(7, 8.5, 100)
    with pytest.raises(MeasureError):
        noise_average(frequency, np.ones_like(frequency), 1e7, 1e9)


def test_noise_integrated_flat():
    frequency = np.logspace(6, 10, 401)
    density = np.full_like(frequency, 5e-12)
    assert noise_integrated(frequency, density, 1e9) == pytest.approx(5e-12 * math.sqrt(1e9 - 1e6), rel=1e-9)


def test_noise_integrated_stops_at_its_limit():
    frequency = np.logspace(6, 10, 401)
    density = np.where(frequency <= 1e9, 5e-12, 50e-12)
    assert noise_integrated(frequency, density, 1e9) == pytest.approx(5e-12 * math.sqrt(1e9 - 1e6), rel=1e-3)


def test_noise_integrated_needs_the_upper_limit():
    frequency = np.logspace(6, 8.5, 100)
    with pytest.raises(MeasureError):
        noise_integrated(frequency, np.full_like(frequency, 5e-12), 1e9)


def test_noise_ratio():
    assert noise_ratio(6.9, 6.0) == pytest.approx(1.15)
    with pytest.raises(MeasureError):
        noise_ratio(6.9, 0.0)


def test_referred_to_input():
    frequency = np.logspace(6, 10, 201)
    transimpedance = 2000 / (1 + 1j * frequency / 1e9)
    supply = 0.2 * (1j * frequency / 1e8) / (1 + 1j * frequency / 1e9)
    ripple = referred_to_input(frequency, supply, transimpedance, [1e7, 1e8, 1e9])
    assert ripple == pytest.approx([1e-5, 1e-4, 1e-3], rel=1e-6)


def test_referred_to_input_between_points():
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    ripple = referred_to_input(frequency, 1e-3 * frequency / 1e6, np.full(4, 1000.0), [3e7])
    assert ripple == pytest.approx([3e-5], rel=1e-9)


@pytest.mark.parametrize("at", [[1e5], [2e10]])
def test_referred_to_input_refuses_a_frequency_outside(at):
    frequency = np.logspace(6, 10, 41)
    with pytest.raises(MeasureError):
        referred_to_input(frequency, np.ones(41), np.ones(41), at)


def test_referred_to_input_refuses_a_zero_transimpedance():
    frequency = np.logspace(6, 10, 41)
    with pytest.raises(MeasureError):
        referred_to_input(frequency, np.ones(41), np.zeros(41), [1e8])


def test_read_ac(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 1 2\n1e7 3 -4\n")
    frequency, (value,) = read_ac(path, 1)
    assert list(frequency) == [1e6, 1e7] and list(value) == [1 + 2j, 3 - 4j]


@pytest.mark.parametrize("text", ["", "1e6 1\n1e7 3\n", "1e6 1 nan\n1e7 3 4\n", "1e7 1 2\n1e6 3 4\n",
                                  "frequency re im\n1 2 3\n"])
def test_read_ac_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_ac(path, 1)


def test_read_ac_refuses_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_ac(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("figures", [{"tt": 1.0, "ss_hot": 2.0}, {"ss_hot": 2.0, "tt": 1.0}])
def test_worst_in_both_orders(figures):
    assert worst(figures, "min") == ("tt", 1.0)
    assert worst(figures, "max") == ("ss_hot", 2.0)


def test_worst_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        worst({"tt": 1.0, "ss_hot": float("nan")}, "min")


def test_crossing_edges():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1], dtype=float)
    assert crossing(time, value, 0.5) == pytest.approx(1.5)
    assert crossing(time, value, 0.5, rising=False) == pytest.approx(4.5)
    assert crossing(time, value, 0.5, after=3) == pytest.approx(7.5)
    with pytest.raises(MeasureError):
        crossing(time, value, 2.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    scale, (first, second) = read_wrdata(path, 2)
    assert list(scale) == [0, 1e-9] and list(first) == [1, 3] and list(second) == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 2\n1 nan 1 4\n", "time value\nx y\n",
                                  "0 1 0 2\n1 3 2 4\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 1)
