import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from waveform import crossings, read_wrdata  # noqa: E402

DECK = """* bench clock alone
.include {root}/benches/fixture.spice
XCLK clk 0 bench_clock high=1.8 coarse={coarse} fine={fine}
RLOAD clk 0 1meg
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 100u 0 1u
wrdata clock.dat v(clk)
.endc
.end
"""


def run_clock(tmp_path, coarse, fine):
    (tmp_path / "clock.sp").write_text(DECK.format(root=ROOT, coarse=coarse, fine=fine))
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    record = read_wrdata(tmp_path / "clock.dat")
    return record.time, record.column("v(clk)")


def points_on(time, edges, start=0.0, stop=5e-9):
    return np.array([np.count_nonzero((time > edge + start) & (time < edge + stop)) for edge in edges])


@pytest.mark.parametrize("coarse, fine", [(9, 47), (9, 62), (71, 1)])
def test_cycles_then_stop(tmp_path, coarse, fine):
    time, clock = run_clock(tmp_path, coarse, fine)
    cycles = coarse + fine

    # 5 ns edges crossing mid-supply 2.5 ns in, every 1 us from 1 us, then low. ngspice can step
    # over the corners of a plain edge, which moves its sampled crossing by a few tens of ns.
    rises = crossings(time, clock, 0.9, rising=True)
    falls = crossings(time, clock, 0.9, rising=False)
    assert rises == pytest.approx(1.0025e-6 + 1e-6 * np.arange(cycles), abs=50e-9)
    assert falls == pytest.approx(1.5025e-6 + 1e-6 * np.arange(cycles), abs=50e-9)
    assert rises[coarse:] == pytest.approx(1.0025e-6 + 1e-6 * np.arange(coarse, cycles), abs=1e-12)
    assert clock.max() == pytest.approx(1.8, abs=1e-9)
    assert np.all(np.abs(clock[time > (cycles + 1) * 1e-6]) < 1e-9)


def test_breakpoints_on_fine_edges(tmp_path):
    time, _ = run_clock(tmp_path, 9, 47)
    starts = 1e-6 + 1e-6 * np.arange(56)

    # a point at least every 0.25 ns from 1 ns into both edges of the fine cycles to their ends only
    for edges in (starts, starts + 500e-9):
        assert np.all(points_on(time, edges[9:], 1e-9, 5e-9) >= 16)
        assert np.all(points_on(time, edges[:9]) < 10)


def test_fine_from_before_enable():
    # en rises at 10.3 us in every deck, and each later edge must be fine, falling ones included
    text = (ROOT / "benches/fixture.spice").read_text()
    coarse = re.search(r"^XCLKSRC .* coarse=\{awake \? (\d+) :", text, re.MULTILINE)
    assert coarse, "no awake clock in bench_afe"
    assert 1e-6 * (1 + int(coarse.group(1))) <= 10.3e-6
    for deck in ("wake", "top", "thd", "power"):
        assert "VEN en_source 0 PWL(0 0 10.3u 0 10.305u {vddd})" in (ROOT / f"benches/{deck}.sp").read_text()
