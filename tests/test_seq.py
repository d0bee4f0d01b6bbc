import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import seq  # noqa: E402
from waveform import MeasureError  # noqa: E402

# Wakes of the bench that pass their cm_rst edge, of which 16 are the count sweep and 8 more reach ready
CM_WAKES = 25
SWEEP_WAKES = 16
OTHER_READY_WAKES = 8


def variant(tmp_path, old, new):
    """The sequencer RTL with one slip, written into tmp_path."""
    text = (ROOT / seq.RTL).read_text()
    assert text.count(old) == 1
    path = tmp_path / "raife_seq.sv"
    path.write_text(text.replace(old, new))
    return path


def test_sources_pass(bench, tmp_path):
    assert bench("seq.py", "--work", tmp_path).figures == {"failures": 0, "unknowns": 0}


def test_cm_release_one_cycle_late(bench, tmp_path):
    rtl = variant(tmp_path, "count <= COUNT_WIDTH'(CM_LEAD_CYCLES)", "count < COUNT_WIDTH'(CM_LEAD_CYCLES)")
    outcome = bench("seq.py", "--rtl", rtl, "--work", tmp_path)
    assert outcome.figures == {"failures": CM_WAKES, "unknowns": 0}
    assert "wake 1 (cnt 0): cm_rst went to 0 at edge 37 + 0 ns, due to go to 0 at edge 36" in outcome.stderr


def test_ready_ahead_of_release(bench, tmp_path):
    # ready one cycle early: its edge and the overlap in every wake, and the 43.7 us time in the sweep
    rtl = variant(tmp_path,
                  "end else if (bias_en && count == '0) begin\n            amp_rst <= 1'b0;",
                  "end else if (bias_en && count <= 1) begin\n            amp_rst <= count != 0;")
    outcome = bench("seq.py", "--rtl", rtl, "--work", tmp_path)
    assert outcome.figures == {"failures": 3 * SWEEP_WAKES + 2 * OTHER_READY_WAKES, "unknowns": 0}
    assert "ready is 1 while amp_rst is 1" in outcome.stderr
    assert "wake 1 (cnt 0): ready rose 42.705 us after en, 43.705 us expected" in outcome.stderr


def test_clear_needs_a_clock(bench, tmp_path):
    # amp_rst and ready cleared on a clock edge only: unknown before the first edge, late in power-down
    rtl = variant(tmp_path,
                  "always_ff @(posedge clk or negedge clear_n) begin\n        if (!clear_n) begin\n            amp_rst",
                  "always_ff @(posedge clk) begin\n        if (!clear_n) begin\n            amp_rst")
    outcome = bench("seq.py", "--rtl", rtl, "--work", tmp_path)
    assert outcome.figures["failures"] > 0
    assert outcome.figures["unknowns"] > 0
    assert "1 ps into power-down: bias_en, cm_rst, amp_rst, ready are 01xx, not 0110" in outcome.stderr


def test_netlist_flop_without_set(bench, tmp_path):
    # the amp_rst flop of the netlist loses its asynchronous set, so it is unknown until its first release
    text, found = re.subn(r"(\.Q\(amp_rst\),\s*\.SET_B\()clear_n\)", r"\g<1>1'b1)", (ROOT / seq.NETLIST).read_text())
    assert found == 1
    netlist = tmp_path / "raife_seq.v"
    netlist.write_text(text)
    outcome = bench("seq.py", "--netlist", netlist, "--work", tmp_path)
    assert outcome.figures["failures"] == 0
    assert outcome.figures["unknowns"] > 0
    assert "reset test, netlist: unknown: 0.102 us, after an input change: bias_en, cm_rst, amp_rst, ready are 01x0" \
        in outcome.stderr
    assert "reset test, RTL: unknown" not in outcome.stderr


def test_outputs_leave_band_after_ready(bench, tmp_path):
    # a 20 mV step kept on Cf at release moves the differential output out of the band within the hold
    outcome = bench("seq.py", "--plusarg", "dm_step_v=0.02", "--work", tmp_path)
    assert outcome.figures == {"failures": SWEEP_WAKES + OTHER_READY_WAKES, "unknowns": 0}
    assert "wake 1 (cnt 0): outputs out of the band in the 400 us after ready, at worst 20.00 mV differential" \
        in outcome.stderr


def test_outputs_out_of_band_at_ready(bench, tmp_path):
    # a 20 mV common-mode error held after cm_rst falls, still settling away after ready
    outcome = bench("seq.py", "--plusarg", "cm_hold_v=0.02", "--work", tmp_path)
    assert outcome.figures == {"failures": 2 * (SWEEP_WAKES + OTHER_READY_WAKES), "unknowns": 0}
    assert "wake 1 (cnt 0): ready rose with the outputs 0.00 mV differential and" in outcome.stderr


def test_time_limit(bench, tmp_path):
    assert bench("seq.py", "--plusarg", "limit_us=100", "--work", tmp_path).failed


def test_compile_error(bench, tmp_path):
    rtl = variant(tmp_path, "endmodule", "endmodul")
    assert bench("seq.py", "--rtl", rtl, "--work", tmp_path).failed


def test_missing_netlist(bench, tmp_path):
    assert bench("seq.py", "--netlist", tmp_path / "raife_seq.v", "--work", tmp_path).failed


def test_count_from_log():
    assert seq.count((CASES / "seq_bench.log").read_text(), "failures", "bench") == 3


@pytest.mark.parametrize("case", [
    "seq_missing.log",
    "seq_repeated.log",
    "seq_not_last.log",
    "seq_garbled.log",
    "seq_error.log",
])
def test_bad_log_fails(case):
    with pytest.raises(MeasureError):
        seq.count((CASES / case).read_text(), "failures", "bench")
