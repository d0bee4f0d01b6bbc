import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"


def table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return lines[0].split(), [line.split() for line in lines[1:]]


def test_generated_cases_are_current(tmp_path):
    subprocess.run([sys.executable, CASES / "make_cases.py", tmp_path], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.dat") if path.read_text().startswith("# generated"))
    assert made == committed

    # compare by value, because the last digit of a sine may differ between platforms
    for name in made:
        names, rows = table(tmp_path / name)
        expected_names, expected_rows = table(CASES / name)
        assert names == expected_names, name
        assert [len(row) for row in rows] == [len(row) for row in expected_rows], name
        for row, expected in zip(rows, expected_rows):
            if row != expected:
                assert np.allclose(np.array(row, float), np.array(expected, float), rtol=1e-7, atol=1e-12), name


def test_cases_are_small():
    for path in CASES.iterdir():
        assert path.stat().st_size < 60_000, path.name


def test_fresh_ngspice_record(tmp_path, bench):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "wake_ngspice.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "wake_ngspice.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    assert table(tmp_path / "wake_ngspice.dat")[0] == table(CASES / "wake_ngspice.dat")[0]
    figures = bench("wake.py", tmp_path / "wake_ngspice.dat").figures
    assert figures["wake_us"] == pytest.approx(66.0517 - 10.05, abs=0.02)
