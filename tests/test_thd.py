import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

# 1.00 % third and 0.50 % second harmonic
TONES_THD = (1.0**2 + 0.5**2) ** 0.5


def test_harmonics_and_positive_peak(bench):
    figures = bench("thd.py", CASES / "thd_positive_peak.dat").figures
    assert figures["thd_pct"] == pytest.approx(TONES_THD, abs=0.005)
    assert figures["swing_vpp"] == pytest.approx(1.414, abs=0.001)
    assert figures["cm_err_mv"] == pytest.approx(5.0, abs=0.01)


def test_harmonics_and_negative_peak(bench):
    figures = bench("thd.py", CASES / "thd_negative_peak.dat").figures
    assert figures["thd_pct"] == pytest.approx(TONES_THD, abs=0.005)
    assert figures["swing_vpp"] == pytest.approx(1.414, abs=0.001)
    assert figures["cm_err_mv"] == pytest.approx(6.0, abs=0.01)


def test_one_cycle_window(bench):
    # the last period holds only the -4 mV common-mode peak
    figures = bench("thd.py", CASES / "thd_positive_peak.dat", "--cycles", "1").figures
    assert figures["thd_pct"] == pytest.approx(TONES_THD, abs=0.005)
    assert figures["cm_err_mv"] == pytest.approx(4.0, abs=0.01)


def test_frequency_option(bench):
    figures = bench("thd.py", CASES / "thd_1khz.dat", "--freq", "1000", "--cycles", "3").figures
    assert figures["thd_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["swing_vpp"] == pytest.approx(1.2055, abs=0.001)


def test_figure_order(bench):
    names = [line.split()[0] for line in bench("thd.py", CASES / "thd_positive_peak.dat").stdout.splitlines()]
    assert names == ["thd_pct", "swing_vpp", "cm_err_mv"]


def test_default_path_from_signoff_dir(bench, tmp_path):
    shutil.copy(CASES / "thd_negative_peak.dat", tmp_path / "thd.dat")
    figures = bench("thd.py", signoff_dir=tmp_path).figures
    assert figures["cm_err_mv"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("case, arguments", [
    ("thd_short.dat", []),
    ("thd_1khz.dat", []),
    ("thd_coarse.dat", []),
    ("thd_missing_column.dat", []),
    ("thd_garbled.dat", []),
    ("wake_nonfinite.dat", []),
    ("wake_time_backwards.dat", []),
    ("thd_positive_peak.dat", ["--freq", "0"]),
    ("thd_positive_peak.dat", ["--cycles", "0"]),
])
def test_bad_record_fails(bench, case, arguments):
    assert bench("thd.py", CASES / case, *arguments).failed


def test_missing_file_fails(bench, tmp_path):
    assert bench("thd.py", tmp_path / "thd.dat").failed
    assert bench("thd.py", signoff_dir=tmp_path).failed


def test_no_signoff_dir_fails(bench):
    assert bench("thd.py").failed
