#!/usr/bin/env python3
"""Run a long electrode record through the real-number model at each corner whose model bench
run is given, and print the in-band gain, the 50 Hz line and the output peak of each."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from waveform import MeasureError, read_wrdata  # noqa: E402
from model import simulate  # noqa: E402

SOURCES = ["rtl/raife_seq.sv", "model/raife_amp.sv", "model/raife_afe_model.sv", "model/raife_record_tb.sv"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SETTLE = 1.0


def read_figures(path):
    figures = {}
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    for number, line in enumerate(lines, 1):
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a figure line: {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
    if "noise_uvrms" not in figures or "gain_db" not in figures:
        raise MeasureError(f"{path}: not a model figure file")
    return figures


def tone(time, values, frequency):
    """Amplitude of one frequency, by least squares with an offset."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(sine, cosine))


def band_gain_db(time, source, output, low=1.0, high=40.0):
    """Gain over a band from the spectra of equal-length, evenly sampled records."""
    steps = np.diff(time)
    if len(time) < 64 or not np.allclose(steps, steps[0], rtol=1e-3):
        raise MeasureError("the record is too short or not evenly sampled")
    frequency = np.fft.rfftfreq(len(time), steps[0])
    window = np.hanning(len(time))
    source_spectrum = np.fft.rfft((source - source.mean()) * window)
    output_spectrum = np.fft.rfft((output - output.mean()) * window)
    band = (frequency >= low) & (frequency <= high)
    power_in = np.sum(np.abs(source_spectrum[band]) ** 2)
    if power_in <= 0:
        raise MeasureError("no input power in the band")
    return float(10 * np.log10(np.sum(np.abs(output_spectrum[band]) ** 2) / power_in))


def summary(path):
    record = read_wrdata(path)
    time = record.time
    settled = time >= SETTLE
    if settled.sum() < 64:
        raise MeasureError(f"{path}: less than {SETTLE} s of record after the wake")
    ready = record.column("ready")
    if not np.all(ready[settled] == 1):
        raise MeasureError(f"{path}: ready is low after {SETTLE} s")
    source = (record.column("elp") - record.column("eln"))[settled]
    output = (record.column("v(outp)") - record.column("v(outn)"))[settled]
    t = time[settled]
    return {
        "band_gain_db": band_gain_db(t, source, output),
        "mains_in_uv": 1e6 * tone(t, source, 50.0),
        "mains_out_mv": 1e3 * tone(t, output, 50.0),
        "peak_out_mv": 1e3 * float(np.max(np.abs(output))),
    }


def run(corner_folder, record, out_folder, binary, seed):
    figures = read_figures(os.path.join(corner_folder, "model_figures.txt"))
    os.makedirs(out_folder, exist_ok=True)
    output = os.path.abspath(os.path.join(out_folder, "ecg_out.dat"))
    simulate(os.path.abspath(binary), figures,
             ["+step_ns=10000", f"+seed={seed}", f"+input={os.path.abspath(record)}", f"+record={output}"],
             out_folder)
    return summary(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the model bench's runs, one folder per corner")
    parser.add_argument("--corners", default="tt,ss,ff,fhl,sfc")
    parser.add_argument("--record", required=True, help="lines of time, elp and eln")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    try:
        os.makedirs(arguments.out, exist_ok=True)
        binary = os.path.join(arguments.out, "record.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] +
                                  [os.path.join(ROOT, source) for source in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")

        print("| Corner | Gain, 1 to 40 Hz (dB) | 50 Hz in (uV) | 50 Hz out (mV) | Output peak (mV) |")
        print("|---|---|---|---|---|")
        for corner in arguments.corners.split(","):
            result = run(os.path.join(arguments.runs, corner), arguments.record,
                         os.path.join(arguments.out, corner), binary, arguments.seed)
            print(f"| {corner} | {result['band_gain_db']:.2f} | {result['mains_in_uv']:.1f} | "
                  f"{result['mains_out_mv']:.2f} | {result['peak_out_mv']:.0f} |")
    except MeasureError as error:
        print(f"ecg_model.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
