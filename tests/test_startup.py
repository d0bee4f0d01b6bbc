import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def test_slow_ramp_settles_last(bench):
    figures = bench("startup.py", CASES / "startup_slow_last.dat").figures
    assert figures["startup_us"] == pytest.approx(14.75, abs=0.01)
    assert figures["fast_ramp_us"] == pytest.approx(8.52, abs=0.01)
    assert figures["toggle_us"] == pytest.approx(5.4, abs=0.01)
    assert figures["slow_ramp_us"] == pytest.approx(14.75, abs=0.01)
    assert figures["fast_vdda_ua"] == pytest.approx(18.0, abs=0.001)
    assert figures["fast_iref_ua"] == pytest.approx(1.5, abs=0.001)
    assert figures["slow_vdda_ua"] == pytest.approx(18.0, abs=0.001)
    assert figures["slow_iref_ua"] == pytest.approx(1.5, abs=0.001)


def test_fast_ramp_settles_last(bench):
    # the first bias_en rise now settles later than the second
    figures = bench("startup.py", CASES / "startup_fast_last.dat").figures
    assert figures["startup_us"] == pytest.approx(8.52, abs=0.01)
    assert figures["toggle_us"] == pytest.approx(7.333, abs=0.01)
    assert figures["slow_ramp_us"] == pytest.approx(0.0, abs=1e-9)


def test_figure_order(bench):
    names = [line.split()[0] for line in bench("startup.py", CASES / "startup_slow_last.dat").stdout.splitlines()]
    assert names == ["startup_us", "fast_ramp_us", "toggle_us", "slow_ramp_us",
                     "fast_vdda_ua", "fast_iref_ua", "slow_vdda_ua", "slow_iref_ua"]


def test_default_path_from_signoff_dir(bench, tmp_path):
    shutil.copy(CASES / "startup_slow_last.dat", tmp_path / "startup.dat")
    assert bench("startup.py", signoff_dir=tmp_path).figures["startup_us"] == pytest.approx(14.75, abs=0.01)


@pytest.mark.parametrize("case", [
    "startup_dead.dat",
    "startup_unsettled.dat",
    "startup_no_toggle.dat",
    "startup_disabled.dat",
    "startup_no_supply.dat",
    "startup_missing_column.dat",
    "startup_garbled.dat",
    "startup_short.dat",
])
def test_bad_record_fails(bench, case):
    assert bench("startup.py", CASES / case).failed


def test_missing_file_fails(bench, tmp_path):
    assert bench("startup.py", tmp_path / "startup.dat").failed
    assert bench("startup.py", signoff_dir=tmp_path).failed
