import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from budrx.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches/trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load_bench()


def linear_output(crossing):
    """Stage-1 output of a DAC whose output falls by 1 mV a code and is zero at `crossing`."""
    return lambda code: 1e-3 * (crossing - code)


@pytest.mark.parametrize("crossing", [0.2, 5.5, 31.6, 32.0, 32.4, 35.33, 47.9, 62.7])
def test_search_finds_the_code_nearest_zero(crossing):
    code, measured = trim.search(linear_output(crossing))
    assert code == min(range(64), key=lambda each: abs(crossing - each))
    assert len(measured) <= 7


def test_search_starts_at_the_middle_code():
    _, measured = trim.search(linear_output(20.2))
    assert next(iter(measured)) == 32


@pytest.mark.parametrize("crossing, expected", [(-10, 0), (80, 63)])
def test_search_stops_at_the_ends(crossing, expected):
    assert trim.search(linear_output(crossing))[0] == expected


def test_search_on_a_curved_output():
    # a saturating stage with an offset of 11.3 codes above the middle
    output = lambda code: math.tanh((43.3 - code) / 20)  # noqa: E731
    assert trim.search(output)[0] == 43


def test_bits_are_offset_binary_from_t5():
    assert trim.bits_of(32) == [1, 0, 0, 0, 0, 0]
    assert trim.bits_of(35) == [1, 0, 0, 0, 1, 1]
    with pytest.raises(MeasureError):
        trim.bits_of(64)


def test_null_of_a_curved_stage():
    offset = 3.7e-3
    output = lambda vin: 0.5 * math.tanh(8 * (vin - offset))  # noqa: E731
    found = trim.null_input(output, output(0.0), 4.0)
    assert found == pytest.approx(offset, abs=5e-6)


def test_null_needs_a_gain():
    with pytest.raises(MeasureError):
        trim.null_input(lambda vin: 1.0, 1.0, 0.0)


def test_parse_values_of_an_ngspice_answer():
    text = """ngspice 7 -> print s1
s1 = -1.2345600000e-03
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_real = 1.4907e+00
note = text
s1 = 2.0e-03
"""
    assert trim.parse_values(text) == {"s1": 2.0e-3, "gain_real": 1.4907}


def test_offset_figures():
    offsets = {0: -10.1e-3, 32: -0.5e-3, 35: 0.1e-3, 63: 9.2e-3}
    figures = trim.offset_figures(offsets, 35)
    assert figures["code"] == 35
    assert figures["offset_trimmed_mv"] == pytest.approx(0.1)
    assert figures["offset_trimmed_abs_mv"] == pytest.approx(0.1)
    assert figures["offset_untrimmed_mv"] == pytest.approx(-0.5)
    assert figures["step_mv"] == pytest.approx(19.3 / 63)
    assert figures["range_mv"] == pytest.approx(9.6)


def test_a_dac_that_runs_backwards_fails():
    with pytest.raises(MeasureError):
        trim.offset_figures({0: 10e-3, 32: 0.0, 63: -10e-3}, 32)


def test_a_missing_figure_fails():
    figures = trim.offset_figures({0: -10e-3, 32: 0.0, 63: 10e-3}, 32)
    trim.check_figures(figures)
    del figures["step_mv"]
    with pytest.raises(MeasureError):
        trim.check_figures(figures)
    figures["step_mv"] = math.nan
    with pytest.raises(MeasureError):
        trim.check_figures(figures)


# A stand-in for ngspice's pipe mode: stage 1 of gain 2 with an offset of 1 mV and a DAC
# of 0.3 mV a code. With `silent`, it prints no values.
FAKE = """#!{python}
import re, sys
silent = {silent}
bits, vin = {{}}, 0.0
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        sys.exit(0)
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alterparam" and words[1].startswith("trim"):
        bits[int(words[1][4:])] = int(words[3])
    elif words[0] == "alter" and words[1] == "vinp":
        vin = 2 * float(words[4])
    elif words[0] == "print" and not silent:
        code = sum(level << bit for bit, level in bits.items())
        value = {{"s1": 2 * (vin + 1e-3) - 2 * 0.3e-3 * (code - 32), "gain_real": 2.0, "gain_imag": 0.0}}[words[1]]
        print(f"{{words[1]}} = {{value:.10e}}", flush=True)
"""


def run_fake(tmp_path, silent):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, silent=silent))
    fake.chmod(0o755)
    stand_in = tmp_path / "blocks.spice"
    stand_in.write_text("* nothing\n")
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NETLIST=str(stand_in), SIGNOFF_HEADER=str(stand_in), SIGNOFF_TEMP="100",
                       SIGNOFF_VDD="1.08", SIGNOFF_CORNER="fake")
    return subprocess.run([sys.executable, str(ROOT / "benches/trim.py"), "--block", f"limiter={stand_in}",
                           "--block", f"threshold={stand_in}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_on_a_known_stage(tmp_path):
    run = run_fake(tmp_path, silent=False)
    assert run.returncode == 0, run.stderr
    values = trim.parse_values(run.stdout)
    # the null moves from -1 mV by 0.3 mV a code, nearest zero at code 35
    assert values["code"] == 35
    assert values["offset_trimmed_mv"] == pytest.approx(-0.1, abs=1e-4)
    assert values["offset_untrimmed_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert values["step_mv"] == pytest.approx(0.3, abs=1e-5)
    assert values["range_mv"] == pytest.approx(9.3, abs=1e-3)


def test_bench_fails_on_a_missing_value(tmp_path):
    run = run_fake(tmp_path, silent=True)
    assert run.returncode != 0
    assert "no value" in run.stderr
