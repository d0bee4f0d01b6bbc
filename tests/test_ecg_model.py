import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import ecg_model  # noqa: E402
from waveform import MeasureError  # noqa: E402

TIME = np.arange(0, 4.0, 1e-3)


def test_tone_amplitude_and_phase_free():
    for phase in (0.0, 1.0, 2.5):
        values = 0.3 + 2e-3 * np.sin(2 * np.pi * 50 * TIME + phase) + 1e-3 * np.sin(2 * np.pi * 7 * TIME)
        assert ecg_model.tone(TIME, values, 50.0) == pytest.approx(2e-3, rel=1e-3)


def test_band_gain_counts_only_the_band():
    source = 1e-3 * np.sin(2 * np.pi * 5 * TIME) + 0.5e-3 * np.sin(2 * np.pi * 17 * TIME)
    # 100 times the band, inverted, with a large 50 Hz line and an offset outside it
    output = -100 * source + 0.2 * np.sin(2 * np.pi * 50 * TIME) + 0.01
    assert ecg_model.band_gain_db(TIME, source, output) == pytest.approx(40.0, abs=0.05)
    assert ecg_model.band_gain_db(TIME, source, 50 * source) == pytest.approx(33.98, abs=0.05)


def test_band_gain_needs_an_even_record():
    uneven = TIME.copy()
    uneven[100:] += 3e-4
    with pytest.raises(MeasureError, match="evenly sampled"):
        ecg_model.band_gain_db(uneven, np.sin(TIME), np.sin(TIME))


def write_record(path, ready=1, extra=""):
    source = 0.3 + 1e-3 * np.sin(2 * np.pi * 5 * TIME) + 20e-6 * np.sin(2 * np.pi * 50 * TIME)
    output = 99.0 * (source - 0.3)
    lines = [" time elp eln ready v(outp) v(outn) v(vcm)"]
    for t, vin, vout in zip(TIME, source, output):
        lines.append(f" {t:.9e} {0.85 + vin / 2:.12e} {0.85 - vin / 2:.12e} {ready} "
                     f"{0.85 + vout / 2:.12e} {0.85 - vout / 2:.12e} 0.85")
    path.write_text("\n".join(lines) + "\n" + extra)


def test_summary(tmp_path):
    write_record(tmp_path / "ecg_out.dat")
    result = ecg_model.summary(tmp_path / "ecg_out.dat")
    assert result["band_gain_db"] == pytest.approx(20 * np.log10(99), abs=0.05)
    assert result["mains_in_uv"] == pytest.approx(20.0, rel=0.01)
    assert result["mains_out_mv"] == pytest.approx(1.98, rel=0.01)
    assert result["peak_out_mv"] == pytest.approx(99 * 1.02, rel=0.01)


@pytest.mark.parametrize("ready, extra, message", [
    (0, "", "ready is low"),
    (1, " 4.0 0.85 0.85 1 0.9 0.8x 0.85\n", "not a number"),
])
def test_bad_record_fails(tmp_path, ready, extra, message):
    write_record(tmp_path / "ecg_out.dat", ready, extra)
    with pytest.raises(MeasureError, match=message):
        ecg_model.summary(tmp_path / "ecg_out.dat")


def test_figure_file(tmp_path):
    path = tmp_path / "model_figures.txt"
    path.write_text("gain_db = 39.9\nnoise_uvrms = 4.97\n")
    assert ecg_model.read_figures(path) == {"gain_db": 39.9, "noise_uvrms": 4.97}
    path.write_text("gain_db = 39.9\nnoise_uvrms = 4.9.7\n")
    with pytest.raises(MeasureError, match="not a number"):
        ecg_model.read_figures(path)
    path.write_text("gain_db = 39.9\n")
    with pytest.raises(MeasureError, match="not a model figure file"):
        ecg_model.read_figures(path)
    with pytest.raises(MeasureError, match="cannot read"):
        ecg_model.read_figures(tmp_path / "missing.txt")


def test_run_with_relative_folders(tmp_path, monkeypatch):
    figures = dict(gain_db=40.0, gain_sign=1.0, hp_hz=0.01, lp_hz=5e3, slew_v_per_us=1.0, sat_pos_v=1.2,
                   sat_neg_v=-1.2, dm_reset_v=0.0, dm_step_v=0.0, dm_run_v=0.0, cm_delay_us=1.0,
                   cm_peak_us=4.0, cm_peak_v=-0.5, cm_band_us=16.0, cm_reset_v=0.0, cm_hold_v=0.0,
                   cm_run_v=0.0, noise_uvrms=0.0)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    (tmp_path / "runs" / "tt" / "model_figures.txt").write_text(
        "".join(f"{name} = {value}\n" for name, value in figures.items()))
    time = np.arange(0, 1.5, 1e-3)
    source = 0.3 + 1e-3 * np.sin(2 * np.pi * 5 * time)
    (tmp_path / "record.dat").write_text("".join(f"{t:.7e} {0.85 + v / 2:.9e} {0.85 - v / 2:.9e}\n"
                                                 for t, v in zip(time, source)))
    binary = tmp_path / "record.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary] + [ROOT / source for source in ecg_model.SOURCES],
                   check=True)
    result = ecg_model.run("runs/tt", "record.dat", "out/tt", "record.vvp", seed=1)
    assert result["band_gain_db"] == pytest.approx(40.0, abs=0.1)
