"""Every device class of the drawn core has the schematic's finger size and count.

LVS merges parallel fingers, so a mirror drawn with other fingers than its replica passes LVS
and still moves its current (a 6/8 um tail drawn as two 3/8 um fingers carried 10 % less).
"""

import collections
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ["spice/raife_ota.spice", "spice/raife_bias.spice", "spice/raife_cmfb.spice"]
SIZE = re.compile(r"\b(w|l|nf)=([\d.]+)")


def device(words):
    sizes = {key: float(value) for key, value in SIZE.findall(" ".join(words))}
    fingers = int(sizes.get("nf", 1))
    return (words[5].replace("sky130_fd_pr__", ""), round(sizes["w"] / fingers, 3), sizes["l"]), fingers


def schematic_fingers():
    found = collections.Counter()
    for name in SCHEMATICS:
        for line in (ROOT / name).read_text().splitlines():
            if line.startswith("X"):
                key, fingers = device(line.split())
                found[key] += fingers
    return found


def extracted_fingers(path):
    found = collections.Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if not line.startswith("X") or words[1] == words[2] == words[3]:
            continue  # dummies have drain, gate and source on one net
        key, fingers = device(words)
        found[key] += fingers
    return found


def test_fingers_match(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert (ROOT / "build" / "raife_core.gds").exists(), "build/raife_core.gds is missing (make layout)"
    subprocess.run(["signoff", "extract", "signoff/raife_core.toml", "raife_core"], cwd=ROOT, check=True,
                   capture_output=True, timeout=600)
    extracted = extracted_fingers(ROOT / "build" / "extracted" / "raife_core.spice")
    schematic = schematic_fingers()
    assert extracted == schematic


def test_dummies_are_left_out(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("X1 a a a vss sky130_fd_pr__nfet_01v8 w=6 l=8\n"
                       "X2 d g s vss sky130_fd_pr__nfet_01v8 w=3 l=8\n"
                       "X3 d g s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2\n")
    assert extracted_fingers(netlist) == {("nfet_01v8", 3.0, 8.0): 1, ("nfet_01v8_lvt", 8.0, 4.0): 2}
