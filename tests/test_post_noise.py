import math
import sys
from pathlib import Path

import numpy as np
import pytest
from waves import printed, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post_noise  # noqa: E402

from budrx.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# .noise dec 50 from 1 MHz to 10 GHz, as the deck runs it, with the decades exact
FREQUENCY = 1e6 * 10 ** (np.arange(201) / 50)
LOW, HIGH = 10e6, 1e9
DEVICES = {
    "xtia.xcore.xils.nsg13_lv_pmos": 4.0e-4,
    "xtia.xcore.xrf.nr1": 3.0e-4,
    "xtia.xcore.xm1.nsg13_lv_nmos": 2.0e-4,
    "xbuffer.xm5.nsg13_lv_pmos": 1.5e-4,
    "xbias.xm3.nsg13_lv_nmos": 1.0e-4,
    "xreplica.xm2.nsg13_lv_nmos": 0.5e-4,
}


def power(white, slope, bump):
    """White plus a part rising linearly in power, and a bump below the band that falls to zero at its lower edge.

    The power is linear in frequency between the points, so the trapezoid is exact."""
    return white + slope * FREQUENCY + bump * np.clip(1 - FREQUENCY / LOW, 0.0, None)


def noise_run(folder, average=5e-12, white=9e-24, bump=9e-22, ratio=1.2, devices=DEVICES, total=5.0e-4):
    """The noise deck's three files, and the figures that they must give.

    The input density averages to `average` over the band, the output's to `ratio` times that."""
    slope = (average ** 2 - white) / ((LOW + HIGH) / 2)
    write_wrdata(folder / "noise.txt", FREQUENCY, np.sqrt(power(white, slope, bump)))
    write_wrdata(folder / "noise_output.txt", FREQUENCY,
                 np.sqrt(power(ratio ** 2 * white, ratio ** 2 * slope, 3 * bump)))
    lines = ["inoise_total = 2.0e-07", f"onoise_total = {total:.6e}"]
    lines += [f"onoise_total_n.xfrontend.{name} = {value:.6e}" for name, value in devices.items()]
    # a device's own parts carry a suffix, which the ranking leaves out
    lines.append("onoise_total_n.xfrontend.xtia.xcore.xm1.nsg13_lv_nmos_flicker = 9.0e-04")
    (folder / "noise_shares.txt").write_text("\n".join(lines) + "\n")
    # the output's per-device run on the small tia of the replica share's tests: 8 of 25 parts
    (folder / "noise_output_shares.txt").write_text((CASES / "noise_output_shares.txt").read_text())
    (folder / "cells.spice").write_text((CASES / "noise_tia_schematic.spice").read_text())

    integral = white * (HIGH - FREQUENCY[0]) + slope * (HIGH ** 2 - FREQUENCY[0] ** 2) / 2
    integral += bump * ((LOW - FREQUENCY[0]) - (LOW ** 2 - FREQUENCY[0] ** 2) / (2 * LOW))
    figures = {"in_avg_pa": 1e12 * average, "in_int_na": 1e9 * math.sqrt(integral),
               "out_avg_pa": 1e12 * ratio * average, "out_to_core": ratio, "out_replica_share": 8 / 25}
    largest = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:5]
    for name, value in largest:
        figures[f"share_{name.rsplit('.', 1)[0].replace('.', '_')}_pa"] = 1e12 * average * value / total
    return figures


def run_post_noise(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post_noise.main()
    return printed(capsys.readouterr().out)


def test_post_noise_figures_of_a_known_density(tmp_path, monkeypatch, capsys):
    expected = noise_run(tmp_path)
    figures, others = run_post_noise(tmp_path, monkeypatch, capsys)
    assert others == []
    assert list(figures) == list(expected)
    assert list(figures)[5:] == ["share_xtia_xcore_xils_pa", "share_xtia_xcore_xrf_pa", "share_xtia_xcore_xm1_pa",
                                 "share_xbuffer_xm5_pa", "share_xbias_xm3_pa"]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert figures["in_avg_pa"] == pytest.approx(5.0, rel=1e-5)
    assert figures["share_xtia_xcore_xils_pa"] == pytest.approx(4.0, rel=1e-5)


def test_post_noise_averages_over_the_band_only(tmp_path, monkeypatch, capsys):
    # a hundred times the bump below the band leaves the averages alone, and moves only the integral
    expected = noise_run(tmp_path, bump=9e-20)
    figures, _ = run_post_noise(tmp_path, monkeypatch, capsys)
    assert figures["in_avg_pa"] == pytest.approx(5.0, rel=1e-5)
    assert figures["out_avg_pa"] == pytest.approx(6.0, rel=1e-5)
    assert figures["in_int_na"] == pytest.approx(expected["in_int_na"], rel=1e-5)
    assert expected["in_int_na"] > 1.5 * noise_run(tmp_path)["in_int_na"]


@pytest.mark.parametrize("file, text", [
    ("noise.txt", None),
    ("noise.txt", "frequency inoise\n1e6 5e-12\n"),
    ("noise_output.txt", "1e6 5e-12\n1e7 nan\n1e9 5e-12\n"),
    ("noise_output.txt", "1e6 5e-12\n1e7 5e-12\n5e8 5e-12\n"),
    ("noise_shares.txt", None),
    ("noise_shares.txt", "onoise_total_n.xfrontend.xtia.xcore.xrf.nr1 = 3.0e-04\n"),
    ("noise_output_shares.txt", None),
    ("cells.spice", "garbled\n"),
])
def test_post_noise_refuses_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys, file, text):
    noise_run(tmp_path)
    if text is None:
        (tmp_path / file).unlink()
    else:
        (tmp_path / file).write_text(text)
    with pytest.raises((MeasureError, OSError)):
        run_post_noise(tmp_path, monkeypatch, capsys)
    assert printed(capsys.readouterr().out)[0] == {}
