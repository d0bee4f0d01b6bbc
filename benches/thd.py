"""Harmonic distortion, swing and output common-mode error over the last whole periods of a transient."""

import argparse
import math

import numpy as np

from waveform import MeasureError, read_wrdata, record_path, report

HARMONICS = 9
POINTS_PER_PERIOD = 1024

# Linear interpolation between uneven simulator steps adds distortion of its own, up to
# about 0.06 % THD at 50 samples per period, so a coarser record is refused.
MIN_SAMPLES_PER_PERIOD = 50


def window_values(time, values, start, stop):
    """Every corner of the interpolated waveform between start and stop."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate([ends, values[inside]])


def measure(path, freq, cycles):
    record = read_wrdata(path)
    time = record.time
    outp = record.column("v(outp)")
    outn = record.column("v(outn)")
    vcm = record.column("v(vcm)")

    # window of whole periods ending at the last sample
    length = cycles / freq
    stop = time[-1]
    start = stop - length
    if start < time[0] - 1e-9 * length:
        raise MeasureError(f"record is {(stop - time[0]) * 1e3:.4g} ms long, the window needs {length * 1e3:.4g} ms")
    start = max(start, time[0])

    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < MIN_SAMPLES_PER_PERIOD * cycles:
        raise MeasureError(f"only {samples} samples in {cycles} periods, at least "
                           f"{MIN_SAMPLES_PER_PERIOD} per period needed")

    differential = outp - outn
    common = 0.5 * (outp + outn) - vcm

    # harmonic amplitudes
    count = POINTS_PER_PERIOD * cycles
    uniform = start + length * np.arange(count) / count
    spectrum = np.fft.rfft(np.interp(uniform, time, differential)) * 2 / count
    amplitudes = np.abs(spectrum[cycles * np.arange(1, HARMONICS + 1)])
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise MeasureError(f"no output at {freq:g} Hz")
    thd = 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental

    swing = np.ptp(window_values(time, differential, start, stop))
    cm_error = np.max(np.abs(window_values(time, common, start, stop)))

    return [
        ("thd_pct", thd),
        ("swing_vpp", swing),
        ("cm_err_mv", cm_error * 1e3),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default $SIGNOFF_DIR/thd.dat)")
    parser.add_argument("--freq", type=float, default=200.0, help="input frequency in Hz (default 200)")
    parser.add_argument("--cycles", type=int, default=2, help="whole periods analysed (default 2)")
    arguments = parser.parse_args()
    if not (math.isfinite(arguments.freq) and arguments.freq > 0):
        parser.error("--freq must be a positive frequency")
    if arguments.cycles < 1:
        parser.error("--cycles must be at least 1")
    report(lambda: measure(record_path(arguments.data, "thd.dat"), arguments.freq, arguments.cycles))


if __name__ == "__main__":
    main()
