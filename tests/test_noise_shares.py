import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from post_noise import main, shares  # noqa: E402

from budrx.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_shares_scale_the_average_by_each_device():
    found = shares(CASES / "noise_shares.txt", 10.0)
    assert list(found) == ["share_xtia_xcore_xils_pa", "share_xtia_xcore_xrf_pa"]
    assert found["share_xtia_xcore_xils_pa"] == pytest.approx(8.0)
    assert found["share_xtia_xcore_xrf_pa"] == pytest.approx(6.0)


def test_shares_refuse_a_file_without_total(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text("onoise_total_n.xfrontend.xtia.xcore.xrf.nr1 = 3.0e-04\n")
    with pytest.raises(MeasureError):
        shares(path, 10.0)


def test_shares_refuse_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        shares(tmp_path / "absent.txt", 10.0)


def test_shares_leave_out_a_switch_that_reports_nan(tmp_path):
    path = tmp_path / "shares.txt"
    text = (CASES / "noise_shares.txt").read_text()
    path.write_text(text + "onoise_total_n.xfrontend.xbias.xswitch.nsg13_lv_nmos = nan\n")
    found = shares(path, 10.0)
    assert list(found) == ["share_xtia_xcore_xils_pa", "share_xtia_xcore_xrf_pa"]
    assert found["share_xtia_xcore_xils_pa"] == pytest.approx(8.0)


def test_shares_refuse_a_total_that_is_not_finite(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text("onoise_total = nan\nonoise_total_n.xfrontend.xtia.xcore.xrf.nr1 = 3.0e-04\n")
    with pytest.raises(MeasureError):
        shares(path, 10.0)


def run_folder(folder, output_shares="noise_output_shares.txt"):
    frequency = np.logspace(6, 10, 201)
    for name, density in (("noise.txt", 5e-12), ("noise_output.txt", 6e-12)):
        np.savetxt(folder / name, np.column_stack([frequency, np.full_like(frequency, density)]))
    (folder / "noise_shares.txt").write_text((CASES / "noise_shares.txt").read_text())
    (folder / "noise_output_shares.txt").write_text((CASES / output_shares).read_text())
    (folder / "cells.spice").write_text((CASES / "noise_tia_schematic.spice").read_text())


def test_main_prints_the_replica_share(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["in_avg_pa"]) == pytest.approx(5, rel=1e-4)
    assert float(figures["out_avg_pa"]) == pytest.approx(6, rel=1e-4)
    assert float(figures["out_replica_share"]) == pytest.approx(0.32, rel=1e-4)


def test_main_fails_without_the_output_shares(tmp_path, monkeypatch):
    run_folder(tmp_path)
    (tmp_path / "noise_output_shares.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        main()
