import re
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


def test_noise_share_lists_every_feedback_element():
    netlist = (ROOT / "spice" / "raife_input.spice").read_text()
    elements = {line.split()[0].lower() for line in netlist.splitlines()
                if line.startswith(("Xrfp_", "Xrfn_"))}
    deck = (ROOT / "benches" / "noise.sp").read_text()
    listed = {name.split(".")[2] for name in re.findall(r"m\.xin\.x\w+\.msky130_fd_pr__pfet_01v8\b", deck)}
    assert elements and listed == elements
