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

    # the CM enters its band at 59 us, well after cm_rst falls at 26.05 us
    assert figures["cm_settle_us"] == pytest.approx(59.0 - 13.05, abs=0.01)
    assert figures["dm_settle_us"] == pytest.approx(97.5 - 30.05, abs=0.01)
    assert figures["cm_margin_cycles"] == pytest.approx(26.05 - 59.0, abs=0.01)


def test_common_mode_settles_last(bench):
    figures = bench("wake.py", CASES / "wake_cm_last.dat").figures
    assert figures["wake_us"] == pytest.approx(115.95, abs=0.01)
    assert figures["release_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["dm_final_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["cm_final_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["dm_settle_us"] == pytest.approx(59.625 - 30.05, abs=0.01)

    # the CM is outside its band when cm_rst falls, so its settling ends at its last entry
    # (126 us), not at the first one after cm_rst (54.86 us)
    assert figures["cm_settle_us"] == pytest.approx(126.0 - 13.05, abs=0.01)
    assert figures["cm_margin_cycles"] == pytest.approx(26.05 - 126.0, abs=0.01)


def test_edges_and_early_settling(bench):
    # en falls at 5 us and rises at 15 us, amp_rst pulses low before en and falls for good
    # at 40 us, and the outputs are already in band by then
    figures = bench("wake.py", CASES / "wake_edges.dat").figures
    assert figures["release_us"] == pytest.approx(25.0, abs=0.01)
    assert figures["wake_us"] == pytest.approx(25.0, abs=0.01)

    # bias_en also pulses before en, and the differential never leaves its band after release
    assert figures["cm_settle_us"] == pytest.approx(29.0 - 18.05, abs=0.01)
    assert figures["dm_settle_us"] == 0
    assert figures["cm_margin_cycles"] == pytest.approx(36.05 - 29.0, abs=0.01)


def test_sequence(bench):
    # the CM is back in its band 12 us after bias_en, and its spike at the amp_rst release
    # comes after cm_rst
    figures = bench("wake.py", CASES / "wake_sequence.dat").figures
    assert figures["wake_us"] == pytest.approx(57.0 - 10.3025, abs=0.01)
    assert figures["release_us"] == pytest.approx(43.7, abs=0.01)
    assert figures["cm_settle_us"] == pytest.approx(25.0 - 13.0025, abs=0.01)
    assert figures["dm_settle_us"] == pytest.approx(57.0 - 54.0025, abs=0.01)
    assert figures["cm_margin_cycles"] == pytest.approx(46.0025 - 25.0, abs=0.01)


def test_margin_counts_the_recorded_clock(bench):
    # the same record with a 500 kHz clock
    figures = bench("wake.py", CASES / "wake_slow_clock.dat").figures
    assert figures["cm_settle_us"] == pytest.approx(25.0 - 13.0025, abs=0.01)
    assert figures["cm_margin_cycles"] == pytest.approx((46.0025 - 25.0) / 2, abs=0.01)


def test_cm_never_out(bench):
    figures = bench("wake.py", CASES / "wake_quiet_cm.dat").figures
    assert figures["cm_settle_us"] == 0
    assert figures["cm_margin_cycles"] == pytest.approx(46.0025 - 13.0025, abs=0.01)


def test_cm_late_at_cm_release(bench):
    # inside the band at the mid-supply crossing of cm_rst but not where it starts to fall, so
    # the last entry counts, after the spike at the amp_rst release
    figures = bench("wake.py", CASES / "wake_late_cm.dat").figures
    assert figures["cm_settle_us"] == pytest.approx(54.0033 - 13.0025, abs=0.001)
    assert figures["cm_margin_cycles"] == pytest.approx(46.0025 - 54.0033, abs=0.001)


def test_resets_read_by_name(bench):
    # the sequence with the amp_rst and cm_rst columns exchanged
    figures = bench("wake.py", CASES / "wake_swapped_resets.dat").figures
    assert figures["release_us"] == pytest.approx(35.7, abs=0.01)
    assert figures["dm_settle_us"] == pytest.approx(57.0 - 46.0025, abs=0.01)
    assert figures["cm_margin_cycles"] == pytest.approx(54.0025 - 25.0, abs=0.01)


def test_figure_order(bench):
    names = [line.split()[0] for line in bench("wake.py", CASES / "wake_dm_last.dat").stdout.splitlines()]
    assert names == ["wake_us", "release_us", "dm_final_mv", "cm_final_mv", "cm_settle_us", "dm_settle_us",
                     "cm_margin_cycles"]


def test_ngspice_record(bench):
    # written by ngspice 45 from wake_ngspice.sp, so it has no generated banner
    figures = bench("wake.py", CASES / "wake_ngspice.dat").figures
    assert figures["wake_us"] == pytest.approx(66.0517 - 10.05, abs=0.02)
    assert figures["release_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["cm_settle_us"] == pytest.approx(26.979 - 12.05, abs=0.02)
    assert figures["dm_settle_us"] == pytest.approx(66.0517 - 20.05, abs=0.02)
    assert figures["cm_margin_cycles"] == pytest.approx((40.05 - 26.979) / 4, abs=0.01)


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
    "wake_no_bias.dat",
    "wake_bias_before_en.dat",
    "wake_no_cm_release.dat",
    "wake_no_clock.dat",
    "wake_uneven_clock.dat",
    "wake_missing_bias.dat",
    "wake_missing_cm_rst.dat",
    "wake_missing_clk.dat",
    "wake_garbled_clk.dat",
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
