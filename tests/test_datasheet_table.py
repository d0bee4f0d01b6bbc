import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"


def run(tmp_path, extracted="ext", text="# Sheet\n\n<!-- rows: begin -->\nold\n<!-- rows: end -->\n\nAfter.\n"):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(text)
    result = subprocess.run([sys.executable, ROOT / "scripts/datasheet_table.py",
                             "--extracted", CASES / extracted, "--schematic", CASES / "sch",
                             "--limits", CASES / "limits.toml", "--config", CASES / "limits.toml",
                             "--datasheet", sheet], capture_output=True, text=True)
    return result, sheet.read_text()


def test_table(tmp_path):
    result, text = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = text.splitlines()
    assert "old" not in lines and lines[-1] == "After."
    assert "| gain | ac.gain_db | 39 to 41 dB | 39.90 (39.95) | 39.91 (39.92) |  |  |  |" in lines
    # every seed's value, whichever order they come in, and not the nominal run at ss
    assert "| cmrr | cmrr.cmrr_db, 30 seeds | at least 55 dB | 69.40 to 81.20 (66.00 to 90.10) |  |  |  |  |" in lines
    assert "| wake, cnt = 0 | wake.wake_us | at most 100 us | 43.70 (43.60) |  |  |  |  |" in lines
    assert "| wake, cnt = 15 | wake.wake_us | at most 100 us | 58.70 |  |  |  |  |" in lines


@pytest.mark.parametrize("extracted, text, message", [
    ("garbled", None, "not a values table"),
    ("missing", None, "cannot read"),
    ("ext", "# Sheet without markers\n", "needs one"),
])
def test_bad_input_fails(tmp_path, extracted, text, message):
    result, _ = run(tmp_path, extracted, text) if text else run(tmp_path, extracted)
    assert result.returncode != 0
    assert message in result.stderr
