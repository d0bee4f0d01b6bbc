import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from waveform import MeasureError, read_wrdata  # noqa: E402

SOURCES = [ROOT / "rtl/raife_seq.sv", ROOT / "model/raife_amp.sv", ROOT / "model/raife_afe_model.sv"]
FIGURES = dict(gain_db=40.0, gain_sign=-1.0, hp_hz=0.01, lp_hz=5e3, slew_v_per_us=1.0,
               sat_pos_v=1.2, sat_neg_v=-1.1, dm_reset_v=0.0, dm_step_v=0.0, dm_run_v=0.0,
               cm_delay_us=1.0, cm_peak_us=4.0, cm_peak_v=-0.5, cm_band_us=16.0,
               cm_reset_v=0.0, cm_hold_v=0.0, cm_run_v=0.0, noise_uvrms=0.0)


# block transient figures

def test_transient_figures():
    figures = model.transient_figures(CASES / "model_tran_fall_slower.dat")
    assert figures["cm_delay_us"] == pytest.approx(1.05, abs=0.01)
    assert figures["cm_peak_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["cm_peak_v"] == pytest.approx(-0.6, abs=1e-3)
    # -0.3 mV + (-0.5997 V) exp(-t / 3 us) reaches -10 mV 12.37 us after the peak
    assert figures["cm_band_us"] == pytest.approx(16.37, abs=0.02)
    assert figures["cm_reset_v"] == pytest.approx(-0.34e-3, abs=0.05e-3)
    assert figures["cm_hold_v"] == pytest.approx(-0.25e-3, abs=1e-6)
    assert figures["cm_run_v"] == pytest.approx(-0.2e-3, abs=1e-6)
    assert figures["dm_reset_v"] == pytest.approx(0.5e-3, abs=1e-6)
    assert figures["dm_step_v"] == pytest.approx(-0.3e-3, abs=1e-6)
    assert figures["slew_v_per_us"] == pytest.approx(0.8, rel=0.01)
    assert figures["sat_pos_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["sat_neg_v"] == pytest.approx(-1.25, abs=1e-3)


def test_slower_edge_is_taken_in_either_order():
    rise = model.transient_figures(CASES / "model_tran_rise_slower.dat")
    fall = model.transient_figures(CASES / "model_tran_fall_slower.dat")
    assert rise["slew_v_per_us"] == pytest.approx(0.8, rel=0.01)
    assert fall["slew_v_per_us"] == pytest.approx(0.8, rel=0.01)


def test_positive_dip_keeps_its_sign():
    figures = model.transient_figures(CASES / "model_tran_positive_dip.dat")
    assert figures["cm_peak_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["cm_band_us"] == pytest.approx(16.37, abs=0.02)
    assert figures["cm_reset_v"] == pytest.approx(0.34e-3, abs=0.05e-3)


@pytest.mark.parametrize("case, message", [
    ("model_tran_shallow_dip.dat", "never leaves the band"),
    ("model_tran_slow_recovery.dat", "outside the band when cm_rst falls"),
    ("model_tran_no_limit.dat", "does not reach a limit"),
    ("model_tran_no_step.dat", "no differential input step"),
    ("model_tran_missing_column.dat", r"no column v\(elp\)"),
    ("model_tran_garbled.dat", "not a number"),
])
def test_bad_transient_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        model.transient_figures(CASES / case)


def test_missing_transient_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.transient_figures(tmp_path / "model_tran.dat")


# ac figures from the deck's log

AC_LOG = """gain_db             =  3.990191e+01
gain_db = 39.9019
gain_phase_deg = {phase}
hp_hz = 0.0016
lp_hz = 76458
dm_op_mv = 0.25
cm_op_mv = -0.3
vn_uvrms = 4.97
"""


@pytest.mark.parametrize("phase, sign", [(0.4, 1.0), (179.6, -1.0), (-179.6, -1.0)])
def test_ac_figures(phase, sign):
    figures = model.ac_figures(AC_LOG.format(phase=phase), "log")
    assert figures["gain_db"] == pytest.approx(39.9019)
    assert figures["gain_sign"] == sign
    assert figures["hp_hz"] == pytest.approx(0.0016)
    assert figures["lp_hz"] == pytest.approx(76458)
    assert figures["dm_run_v"] == pytest.approx(0.25e-3)
    assert figures["noise_uvrms"] == pytest.approx(4.97)


@pytest.mark.parametrize("text, message", [
    (AC_LOG.format(phase=90.0), "not mid-band"),
    (AC_LOG.format(phase=0.0).replace("vn_uvrms = 4.97\n", ""), "no vn_uvrms"),
    (AC_LOG.format(phase=0.0).replace("gain_db = 39.9019", "gain_db = 19.95"), "printed as"),
    (AC_LOG.format(phase=0.0).replace("hp_hz = 0.0016", "hp_hz = nan"), "not finite"),
    (AC_LOG.format(phase=0.0).replace("lp_hz = 76458", "lp_hz = 7.6.4"), "not a number"),
])
def test_bad_ac_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        model.ac_figures(text, "log")


def test_compose(tmp_path):
    target = tmp_path / "deck.sp"
    model.compose("benches/model_ac.sp", "/corner/header.spice", "/corner/cells.spice", target,
                  [("cnt", 3)])
    lines = target.read_text().splitlines()
    assert lines[1:4] == [".include /corner/header.spice", ".include /corner/cells.spice", ".param cnt=3"]
    assert f".include {ROOT / 'benches/fixture.spice'}" in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="must be set"):
        model.measure()


# the model itself, in Icarus

def plusargs(**changes):
    figures = dict(FIGURES, **changes)
    return [f"+{name}={value}" for name, value in figures.items()]


def run_record(tmp_path, time, differential, step_ns=1000, **changes):
    binary = tmp_path / "record.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary, *SOURCES, ROOT / "model/raife_record_tb.sv"],
                   check=True)
    source = tmp_path / "input.dat"
    source.write_text("".join(f"{t:.9e} {0.85 + v / 2:.12e} {0.85 - v / 2:.12e}\n"
                              for t, v in zip(time, differential)))
    result = subprocess.run(["vvp", "-n", binary, f"+input={source}", f"+record={tmp_path / 'out.dat'}",
                             f"+step_ns={step_ns}", *plusargs(**changes)],
                            capture_output=True, text=True)
    return result, tmp_path / "out.dat"


def tone_amplitude(record, frequency, start):
    data = read_wrdata(record)
    time = data.time
    output = data.column("v(outp)") - data.column("v(outn)")
    keep = time >= start
    phase = 2 * np.pi * frequency * time[keep]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, output[keep], rcond=None)
    return sine, cosine


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_model_gain_and_sign(tmp_path, sign):
    # 1 mV at 100 Hz on a 300 mV offset: 100 mV out, in phase or inverted
    time = np.arange(0, 0.1, 1e-4)
    result, record = run_record(tmp_path, time, 0.3 + 1e-3 * np.sin(2 * np.pi * 100 * time),
                                gain_sign=sign)
    assert result.returncode == 0, result.stdout + result.stderr
    sine, cosine = tone_amplitude(record, 100, 0.02)
    assert sine == pytest.approx(sign * 0.1, rel=0.01)
    # the pole and the held input samples lag it by a few degrees
    assert abs(cosine) < 0.1 * abs(sine)


def test_model_low_pass_pole(tmp_path):
    # at the pole the gain is 3 dB down and the phase lags by 45 degrees
    time = np.arange(0, 0.01, 2e-6)
    result, record = run_record(tmp_path, time, 0.3 + 1e-3 * np.sin(2 * np.pi * 5e3 * time), step_ns=50,
                                gain_sign=1.0)
    assert result.returncode == 0, result.stdout + result.stderr
    sine, cosine = tone_amplitude(record, 5e3, 0.002)
    assert np.hypot(sine, cosine) == pytest.approx(0.1 / np.sqrt(2), rel=0.03)
    assert np.degrees(np.arctan2(cosine, sine)) == pytest.approx(-45, abs=3)


def test_model_clips_at_its_limits(tmp_path):
    time = np.arange(0, 0.1, 1e-4)
    result, record = run_record(tmp_path, time, 0.3 + 30e-3 * np.sin(2 * np.pi * 100 * time), gain_sign=1.0)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(record)
    output = (data.column("v(outp)") - data.column("v(outn)"))[data.time >= 0.02]
    assert output.max() == pytest.approx(1.2, abs=1e-6)
    assert output.min() == pytest.approx(-1.1, abs=1e-6)


def test_model_wake(tmp_path):
    binary = tmp_path / "wake.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary, *SOURCES, ROOT / "model/raife_wake_tb.sv"], check=True)
    record = tmp_path / "wake.dat"
    result = subprocess.run(["vvp", "-n", binary, "+cnt=0", f"+record={record}", "+step_ns=100",
                             *plusargs()], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(record)
    time = data.time
    common = 0.5 * (data.column("v(outp)") + data.column("v(outn)")) - data.column("v(vcm)")

    # bias_en rises on the third clock edge after en, at 13.0025 us
    t_bias = 13.0025e-6
    outside = (np.abs(common) > 0.01) & (time > 10.3e-6)
    assert time[outside][0] - t_bias == pytest.approx(1.0e-6, abs=0.15e-6)
    assert time[np.argmin(common)] - t_bias == pytest.approx(4.0e-6, abs=0.15e-6)
    assert common.min() == pytest.approx(-0.5, abs=0.01)
    assert time[outside][-1] - t_bias == pytest.approx(16.0e-6, abs=0.15e-6)

    sys.path.insert(0, str(ROOT / "benches"))
    import wake
    figures = dict(wake.wake_figures(read_wrdata(record)))
    assert figures["wake_us"] == pytest.approx(43.7, abs=0.05)


def test_model_refuses_inconsistent_figures(tmp_path):
    time = np.arange(0, 0.001, 1e-4)
    result, _ = run_record(tmp_path, time, 0.3 + 0 * time, cm_band_us=3.0)
    assert result.returncode != 0
    assert "inconsistent" in result.stdout


def test_model_refuses_garbled_input(tmp_path):
    binary = tmp_path / "record.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary, *SOURCES, ROOT / "model/raife_record_tb.sv"],
                   check=True)
    source = tmp_path / "input.dat"
    source.write_text("0 0.85 0.85\n1e-4 0.8x5 0.85\n")
    result = subprocess.run(["vvp", "-n", binary, f"+input={source}", f"+record={tmp_path / 'out.dat'}",
                             *plusargs()], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not three numbers" in result.stdout
