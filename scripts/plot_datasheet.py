#!/usr/bin/env python3
"""Plots of the datasheet, from the runs of make ecg (model bench at each corner and the ECG
record through the model) and make thd-sweep."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from waveform import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss", "ff", "fhl", "sfc"]
STYLE = {"tt": "k-", "ss": "b--", "ff": "r-.", "fhl": "m:", "sfc": "g--"}
SIZE = (6.4, 3.6)
DPI = 90


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def gain(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        record = read_wrdata(os.path.join(runs, corner, "model_gain.dat"))
        axis.semilogx(record.column("frequency"), record.column("gain_curve_db"), STYLE[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Closed-loop gain (dB)")
    axis.set_ylim(0, 45)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower center")
    axis.set_title("Gain, extracted core (make ecg, model bench ac runs)", fontsize=9)
    save(figure, os.path.join(out, "gain.png"))


def noise(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        record = read_wrdata(os.path.join(runs, corner, "model_noise.dat"))
        axis.loglog(record.column("frequency"), 1e9 * record.column("inoise_spectrum"), STYLE[corner],
                    label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("Noise density, extracted core (make ecg, model bench .noise runs)", fontsize=9)
    save(figure, os.path.join(out, "noise.png"))


def thd(sweep, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("ss", "fhl"):
        points = []
        for folder in glob.glob(os.path.join(sweep, f"{corner}_tone_*")):
            with open(os.path.join(folder, "post.log"), encoding="ascii") as handle:
                text = handle.read()
            figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
            points.append((float(figures["swing_vpp"]), float(figures["thd_pct"])))
        if not points:
            raise SystemExit(f"no THD runs of {corner} under {sweep}")
        points.sort()
        axis.semilogy(*zip(*points), STYLE[corner], marker="o", label=corner)
    axis.axhline(1.0, color="grey", lw=0.8)
    axis.axvline(1.4, color="grey", lw=0.8)
    axis.set_xlabel("Differential output swing (Vpp)")
    axis.set_ylabel("THD (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("THD at 200 Hz, extracted core (make thd-sweep)", fontsize=9)
    save(figure, os.path.join(out, "thd.png"))


def wake(runs, out, corner="tt"):
    transistors = read_wrdata(os.path.join(runs, corner, "wake.dat"))
    model = read_wrdata(os.path.join(runs, corner, "model_wake.dat"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for record, style, name in ((transistors, "k-", "transistors"), (model, "r--", "model")):
        time = 1e6 * record.time
        outp, outn, vcm = record.column("v(outp)"), record.column("v(outn)"), record.column("v(vcm)")
        top.plot(time, 1e3 * (0.5 * (outp + outn) - vcm), style, label=name)
        bottom.plot(time, 1e3 * (outp - outn), style, label=name)
    reset = transistors.column("v(amp_rst)")
    release = 1e6 * transistors.time[np.nonzero((reset[:-1] > 0.5 * reset.max()) & (reset[1:] <= 0.5 * reset.max()))[0][-1]]
    for axis in (top, bottom):
        axis.axvline(10.3, color="g", lw=0.8)
        axis.axvline(release, color="g", lw=0.8)
        axis.axhspan(-10, 10, color="grey", alpha=0.15)
        axis.grid(True, alpha=0.3)
    top.text(11, -700, "en", color="g", fontsize=8)
    top.text(release + 1, -700, "amp_rst falls", color="g", fontsize=8)
    top.set_ylim(-800, 100)
    top.set_ylabel("Output CM error (mV)")
    bottom.set_ylim(-30, 30)
    bottom.set_ylabel("Differential output (mV)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0, 120)
    top.legend(fontsize=8, loc="lower right")
    top.set_title(f"Wake at {corner}, cnt = 0 (make ecg, model bench; extracted core and model)", fontsize=9)
    save(figure, os.path.join(out, "wake.png"))


def ecg(folder, out, corner="tt", band=150.0):
    record = read_wrdata(os.path.join(folder, corner, "ecg_out.dat"))
    time = record.time
    source = record.column("elp") - record.column("eln")
    output = record.column("v(outp)") - record.column("v(outn)")
    ready = record.column("ready")
    step = time[1] - time[0]

    # the output carries the amplifier's noise up to its pole, so for the trace it passes a
    # 150 Hz brick-wall filter, as the ADC's decimation would
    spectrum = np.fft.rfft(output)
    frequency = np.fft.rfftfreq(len(output), step)
    filtered = np.fft.irfft(np.where(frequency <= band, spectrum, 0), len(output))
    released = source[np.nonzero(ready == 1)[0][0]]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    shown = time >= 1.0
    left.plot(time[shown], 1e3 * 100 * (source[shown] - released), color="grey", lw=0.8,
              label="(input - input at release) x 100")
    left.plot(time[shown], 1e3 * filtered[shown], "k-", lw=0.8, label=f"output, {band:.0f} Hz filter")
    left.set_xlabel("Time (s)")
    left.set_ylabel("Differential (mV)")
    left.set_xlim(1, 5)
    left.legend(fontsize=7, loc="upper right")
    left.grid(True, alpha=0.3)

    settled = output[shown] - output[shown].mean()
    frequency = np.fft.rfftfreq(len(settled), step)
    window = np.hanning(len(settled))
    amplitude = np.abs(np.fft.rfft(settled * window)) * 2 / window.sum()
    right.semilogy(frequency, 1e3 * amplitude, "k-", lw=0.6)
    right.set_xlim(0, 120)
    right.set_xlabel("Frequency (Hz)")
    right.set_ylabel("Output amplitude, unfiltered (mV)")
    right.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Synthetic ECG through the model at {corner} (make ecg)", fontsize=9)
    save(figure, os.path.join(out, "ecg.png"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-runs", default="build/ecg/model/spec/model")
    parser.add_argument("--ecg", default="build/ecg")
    parser.add_argument("--thd", default="build/thd_sweep/spec/thd")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()

    os.makedirs(arguments.out, exist_ok=True)
    gain(arguments.model_runs, arguments.out)
    noise(arguments.model_runs, arguments.out)
    thd(arguments.thd, arguments.out)
    wake(arguments.model_runs, arguments.out)
    ecg(arguments.ecg, arguments.out)


if __name__ == "__main__":
    main()
