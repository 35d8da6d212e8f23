import sys
from pathlib import Path

import numpy as np
import pytest
from waves import printed, write_ac

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post_psrr  # noqa: E402

from budrx.measure import MeasureError  # noqa: E402

# ac dec 20 from 1 MHz to 10 GHz, with the decades exact
FREQUENCY = 1e6 * 10 ** (np.arange(81) / 20)


def psrr_run(folder, frequency=FREQUENCY):
    """The supply run's output rises as f^1.5 and the transimpedance falls above 1 GHz, so that the
    ripple at the input is 2 uA/V at 10 MHz, 2 * 10^1.5 at 100 MHz and 2000 at 1 GHz."""
    s = 1j * frequency
    transimpedance = -2000 / (1 + s / 1e9)
    supply = 4e-3 * (frequency / 1e7) ** 1.5 * np.exp(0.3j) / np.abs(1 + s / 1e9)
    write_ac(folder / "psrr_supply.txt", frequency, supply)
    write_ac(folder / "psrr_input.txt", FREQUENCY, transimpedance)
    return {"psrr_10m_uav": 2.0, "psrr_100m_uav": 2 * 10 ** 1.5, "psrr_1g_uav": 2000.0}


def run_post_psrr(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post_psrr.main()
    return printed(capsys.readouterr().out)


def test_post_psrr_figures_of_known_responses(tmp_path, monkeypatch, capsys):
    expected = psrr_run(tmp_path)
    figures, others = run_post_psrr(tmp_path, monkeypatch, capsys)
    assert others == []
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("file, text", [
    ("psrr_supply.txt", None),
    ("psrr_input.txt", None),
    ("psrr_supply.txt", "frequency re im\n1e6 1 0\n"),
    ("psrr_input.txt", "1e6 2000 0\n1e7 nan 0\n1e10 20 0\n"),
    ("psrr_input.txt", "zero"),
])
def test_post_psrr_refuses_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys, file, text):
    psrr_run(tmp_path)
    if text is None:
        (tmp_path / file).unlink()
    elif text == "zero":
        # the transimpedance is zero at one frequency
        write_ac(tmp_path / file, FREQUENCY, np.where(FREQUENCY == 1e8, 0.0, 2000.0))
    else:
        (tmp_path / file).write_text(text)
    with pytest.raises(MeasureError):
        run_post_psrr(tmp_path, monkeypatch, capsys)
    assert printed(capsys.readouterr().out)[0] == {}


def test_post_psrr_refuses_runs_on_two_scales(tmp_path, monkeypatch, capsys):
    psrr_run(tmp_path, frequency=FREQUENCY * 1.001)
    with pytest.raises(MeasureError):
        run_post_psrr(tmp_path, monkeypatch, capsys)
