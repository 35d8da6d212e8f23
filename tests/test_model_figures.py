import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from waves import UNIT, decay, edge, grid, last_unsettled_bit, wake, write_ac, write_wrdata

from budrx.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# ac dec 50 from 1 MHz to 20 GHz, as the bench runs it, with the decades exact
FREQUENCY = 1e6 * 10 ** (np.arange(0, 4.3 * 50 + 1) / 50)
# the FVF letter's amplifier, as in the model's own tests
CIRCUIT = {"gm": 17.4e-3, "n": 2, "r": 265.0, "rf": 1741.0, "c1": 552e-15, "cin": 360e-15, "follower": 0.82}
BUFFER_GAIN, BUFFER_POLE = -2.14, 2.95e9
WHITE, RISING, FLICKER = 18e-24, 24e-42, 1e-18
MODEL_WHITE = 20e-24
# the model's response is the core's stretched in frequency by this much
STRETCH = 1.04
SWING, LEVEL = 8e-3, 0.65
CORE_TAU, MODEL_TAU = 4e-9, 3e-9
# the common level still drifts at the end of the wake
DRIFT, DRIFT_TAU = 5e-3, 10e-9


def closed_loop():
    """Gain, a1 and a2 of the letter's closed loop, from its own expression."""
    c = CIRCUIT
    loop = c["n"] * c["follower"] * c["r"] / c["rf"]
    a0 = (c["gm"] + c["n"] / c["rf"]) * c["r"] / (1 - loop)
    tau = c["r"] * c["c1"] / (1 - loop)
    feedback = 1 + c["follower"] * a0
    return -c["rf"] * a0 / feedback, (c["rf"] * c["cin"] + tau) / feedback, c["rf"] * c["cin"] * tau / feedback, a0


def response(frequency):
    gain, a1, a2, _ = closed_loop()
    s = 2j * math.pi * frequency
    return gain / (1 + a1 * s + a2 * s * s)


def bandwidth(scale=1.0):
    """Where the response falls 3 dB below its level at 10 MHz: a quadratic in w^2."""
    _, a1, a2, _ = closed_loop()
    w = 2 * math.pi * 10e6 / scale
    target = ((1 - a2 * w * w) ** 2 + (a1 * w) ** 2) * 10 ** 0.3
    b, c = a1 * a1 - 2 * a2, 1 - target
    x = (-b + math.sqrt(b * b - 4 * a2 * a2 * c)) / (2 * a2 * a2)
    return scale * math.sqrt(x) / (2 * math.pi)


def wake_file(path, tau):
    """A wake run's file, its t_settle, and the mean common level over its last 20 bits."""
    t_enable = bench.T_ENABLE
    time = grid(bench.T_STOP, t_enable)
    error = decay(t_enable, 1.5, tau)
    differential = wake(time, t_enable, SWING, 0.0, error)
    common = LEVEL + DRIFT * np.exp(-np.clip(time - t_enable, 0.0, None) / DRIFT_TAU)
    write_wrdata(path, time, common + differential / 2, common - differential / 2, edge(time, t_enable))
    end, span = time[-1] - t_enable, 20 * UNIT
    level = LEVEL + DRIFT * DRIFT_TAU / span * (math.exp(-(end - span) / DRIFT_TAU) - math.exp(-end / DRIFT_TAU))
    return last_unsettled_bit(t_enable, bench.T_STOP, error) - t_enable, level


def model_runs(folder):
    """The files of the core's and the model's runs, and the figures that they must give."""
    core = response(FREQUENCY)
    buffer = BUFFER_GAIN / (1 + 1j * FREQUENCY / BUFFER_POLE)
    write_ac(folder / "core_ac.txt", FREQUENCY, core, core * buffer, CIRCUIT["follower"] * core)
    density = np.sqrt(WHITE + RISING * FREQUENCY ** 2 + FLICKER / FREQUENCY)
    write_wrdata(folder / "core_noise.txt", FREQUENCY[FREQUENCY <= 10e9], density[FREQUENCY <= 10e9])
    t_settle, level = wake_file(folder / "core_wake.txt", CORE_TAU)
    model = response(FREQUENCY / STRETCH)
    write_ac(folder / "model_ac.txt", FREQUENCY, model, model * buffer)
    flat = FREQUENCY[FREQUENCY <= 10e9]
    write_wrdata(folder / "model_noise.txt", flat, np.full(flat.size, math.sqrt(MODEL_WHITE)))
    model_t_settle, _ = wake_file(folder / "model_wake.txt", MODEL_TAU)

    gain, a1, a2, a0 = closed_loop()
    c = CIRCUIT
    integral = WHITE * (1e9 - 1e6) + RISING * (1e27 - 1e18) / 3 + FLICKER * math.log(1e3)
    return {
        "bw_error_pct": 100 * (STRETCH - 1),
        "in_int_na": 1e9 * math.sqrt(MODEL_WHITE * (1e9 - 1e6)),
        "zt_dbohm": 20 * math.log10(abs(response(np.array([100e6 / STRETCH]))[0])),
        "bw_ghz": bandwidth(STRETCH) / 1e9,
        "core_zt_dbohm": 20 * math.log10(abs(response(np.array([100e6]))[0])),
        "core_bw_ghz": bandwidth() / 1e9,
        "core_in_int_na": 1e9 * math.sqrt(integral),
        "t_settle_ns": 1e9 * t_settle,
        "tau_wake_ns": 1e9 * t_settle / math.log(20),
        "model_t_settle_ns": 1e9 * model_t_settle,
        "swing_mv": 1e3 * SWING,
        "transimpedance_ohm": -gain,
        "f0_ghz": 1 / (2 * math.pi * math.sqrt(a2)) / 1e9,
        "q": math.sqrt(a2) / a1,
        "current_noise_pa": 1e12 * math.sqrt(WHITE),
        "flicker_1mhz_pa": 1e12 * math.sqrt(FLICKER / 1e6),
        "rising_1ghz_pa": 1e12 * math.sqrt(RISING) * 1e9,
        "buffer_gain": BUFFER_GAIN,
        "buffer_pole_ghz": BUFFER_POLE / 1e9,
        "output_level_v": level,
        "rf_ohm": c["rf"],
        "r_ohm": c["r"],
        "rf_segments": 5,
        "r_segments": 2,
        "follower": c["follower"],
        "a0": a0,
        "gm_ms": 1e3 * c["gm"],
        "c1_ff": 1e15 * c["c1"],
        "cin_ff": 1e15 * c["cin"] - 300,
        "mirror_loop": c["n"] * c["follower"] * c["r"] / c["rf"],
    }


def figures(folder):
    core, parameters = bench.fit_core(folder, 1.2)
    return bench.model_figures(folder, 1.2, core, parameters, (CIRCUIT["rf"], CIRCUIT["r"], 5, 2))


# the bandwidths are read between points 4.7% apart, the integral of the rising noise
# by the trapezoid on them, and the swing with what is left of the decay
TOLERANCE = {"bw_error_pct": 1e-3, "bw_ghz": 1e-4, "core_bw_ghz": 1e-4, "core_in_int_na": 2e-4, "swing_mv": 1e-5}


def test_model_figures_of_known_runs(tmp_path, capsys):
    expected = model_runs(tmp_path)
    found = figures(tmp_path)
    assert capsys.readouterr().out == ""
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=TOLERANCE.get(name, 1e-6), abs=0), name


def test_model_settling_is_timed_from_enable(tmp_path):
    # t_settle is READY's time after EN less the margin, so it is where the last bit outside the band lies
    expected = model_runs(tmp_path)
    found = figures(tmp_path)
    assert 12e-9 < expected["t_settle_ns"] * 1e-9 < bench.T_READY
    assert found["t_settle_ns"] == pytest.approx(expected["t_settle_ns"], rel=1e-6)
    assert found["model_t_settle_ns"] < found["t_settle_ns"]


def test_model_figures_without_the_letter_form(tmp_path, capsys):
    model_runs(tmp_path)
    core, parameters = bench.fit_core(tmp_path, 1.2)
    # an R this large puts the mirror loop over one
    found = bench.model_figures(tmp_path, 1.2, core, parameters, (CIRCUIT["rf"], 1100.0, 5, 2))
    assert "letter's form not mapped" in capsys.readouterr().out
    assert "gm_ms" not in found and found["r_ohm"] == 1100.0


@pytest.mark.parametrize("file, damage", [
    ("core_ac.txt", "missing"), ("core_noise.txt", "garbled"), ("core_wake.txt", "short"),
    ("model_ac.txt", "missing"), ("model_noise.txt", "garbled"), ("model_wake.txt", "short"),
])
def test_model_figures_refuse_a_missing_or_garbled_run(tmp_path, file, damage):
    model_runs(tmp_path)
    path = tmp_path / file
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-", "e*", 2))
    else:
        rows = np.loadtxt(path)
        np.savetxt(path, rows[: rows.shape[0] // 2], fmt="%.17g")
    with pytest.raises(MeasureError):
        figures(tmp_path)
