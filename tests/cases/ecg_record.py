#!/usr/bin/env python3
"""Synthetic ECG electrode record: a lead II-like beat train on the electrodes' offset, with
baseline wander and 50 Hz mains interference, as lines of time, elp and eln."""

import argparse

import numpy as np

# P, Q, R, S and T waves as Gaussians: offset from R (s), width (s), amplitude (mV)
WAVES = [
    (-0.20, 0.025, 0.15),
    (-0.03, 0.010, -0.10),
    (0.00, 0.012, 1.00),
    (0.03, 0.010, -0.25),
    (0.25, 0.060, 0.30),
]


def record(seconds=10.0, rate=2000.0, bpm=72.0, offset=0.3, common=0.8, seed=7):
    time = np.arange(0.0, seconds, 1.0 / rate)
    rng = np.random.default_rng(seed)

    # beats with a little rate variability
    beats = []
    t_beat = 0.4
    while t_beat < seconds + 1.0:
        beats.append(t_beat)
        t_beat += 60.0 / bpm * (1.0 + 0.03 * rng.standard_normal())
    ecg = np.zeros_like(time)
    for t_r in beats:
        for shift, width, amplitude in WAVES:
            ecg += 1e-3 * amplitude * np.exp(-0.5 * ((time - t_r - shift) / width) ** 2)

    # breathing and electrode motion
    wander = 0.3e-3 * np.sin(2 * np.pi * 0.25 * time) + 0.15e-3 * np.sin(2 * np.pi * 0.07 * time + 1.0)

    # mains: mostly common mode, a little differential through the electrode imbalance
    mains_common = 20e-3 * np.sin(2 * np.pi * 50.0 * time)
    mains_differential = 30e-6 * np.sin(2 * np.pi * 50.0 * time + 0.4)

    differential = offset + ecg + wander + mains_differential
    elp = common + mains_common + 0.5 * differential
    eln = common + mains_common - 0.5 * differential
    return time, elp, eln


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--seconds", type=float, default=10.0)
    parser.add_argument("--rate", type=float, default=2000.0)
    arguments = parser.parse_args()

    time, elp, eln = record(arguments.seconds, arguments.rate)
    with open(arguments.output, "w", encoding="ascii") as handle:
        for row in zip(time, elp, eln):
            handle.write("%.7e %.9e %.9e\n" % row)


if __name__ == "__main__":
    main()
