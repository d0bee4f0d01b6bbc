import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def test_differential_settles_last(bench):
    figures = bench("wake.py", CASES / "wake_dm_last.dat").figures
    assert figures["wake_us"] == pytest.approx(87.45, abs=0.01)
    assert figures["release_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["dm_final_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["cm_final_mv"] == pytest.approx(-2.0, abs=0.01)


def test_common_mode_settles_last(bench):
    figures = bench("wake.py", CASES / "wake_cm_last.dat").figures
    assert figures["wake_us"] == pytest.approx(115.95, abs=0.01)
    assert figures["release_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["dm_final_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["cm_final_mv"] == pytest.approx(1.0, abs=0.01)


def test_edges_and_early_settling(bench):
    # en falls at 5 us and rises at 15 us, amp_rst pulses low before en and falls for good
    # at 40 us, and the outputs are already in band by then
    figures = bench("wake.py", CASES / "wake_edges.dat").figures
    assert figures["release_us"] == pytest.approx(25.0, abs=0.01)
    assert figures["wake_us"] == pytest.approx(25.0, abs=0.01)


def test_figure_order(bench):
    names = [line.split()[0] for line in bench("wake.py", CASES / "wake_dm_last.dat").stdout.splitlines()]
    assert names == ["wake_us", "release_us", "dm_final_mv", "cm_final_mv"]


def test_ngspice_record(bench):
    # written by ngspice 45 from wake_ngspice.sp, so it has no generated banner
    figures = bench("wake.py", CASES / "wake_ngspice.dat").figures
    assert figures["wake_us"] == pytest.approx(66.0517 - 10.05, abs=0.02)
    assert figures["release_us"] == pytest.approx(10.0, abs=0.01)


def test_default_path_from_signoff_dir(bench, tmp_path):
    shutil.copy(CASES / "wake_dm_last.dat", tmp_path / "wake.dat")
    figures = bench("wake.py", signoff_dir=tmp_path).figures
    assert figures["wake_us"] == pytest.approx(87.45, abs=0.01)


@pytest.mark.parametrize("case", [
    "wake_short.dat",
    "wake_no_release.dat",
    "wake_no_enable.dat",
    "wake_unsettled_dm.dat",
    "wake_unsettled_cm.dat",
    "wake_missing_column.dat",
    "wake_garbled.dat",
    "wake_truncated.dat",
    "wake_nonfinite.dat",
    "wake_time_backwards.dat",
    "wake_header_only.dat",
    "wake_no_header.dat",
])
def test_bad_record_fails(bench, case):
    assert bench("wake.py", CASES / case).failed


def test_missing_file_fails(bench, tmp_path):
    assert bench("wake.py", tmp_path / "wake.dat").failed
    assert bench("wake.py", signoff_dir=tmp_path).failed


def test_empty_file_fails(bench, tmp_path):
    (tmp_path / "wake.dat").write_text("")
    assert bench("wake.py", tmp_path / "wake.dat").failed


def test_no_signoff_dir_fails(bench):
    assert bench("wake.py").failed
