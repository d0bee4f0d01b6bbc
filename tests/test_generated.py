import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_input_network_is_current(tmp_path):
    netlist = tmp_path / "raife_input.spice"
    holds = tmp_path / "dc_holds.spice"
    subprocess.run([sys.executable, ROOT / "scripts" / "gen_raife_input.py", "-o", netlist, "--holds", holds],
                   check=True)
    assert netlist.read_text() == (ROOT / "spice" / "raife_input.spice").read_text()
    assert holds.read_text() == (ROOT / "benches" / "dc_holds.spice").read_text()
