"""Reading of ngspice wrdata records and small helpers shared by the bench scripts."""

import argparse
import math
import os
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


class Record:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    def column(self, name):
        wanted = name.lower()
        lowered = [entry.lower() for entry in self.names]
        if wanted in lowered:
            return self.data[:, lowered.index(wanted)]

        # ngspice names the column as the vector was written, so v(en) may appear as en
        match = re.fullmatch(r"v\((.+)\)", wanted)
        if match and match.group(1) in lowered:
            return self.data[:, lowered.index(match.group(1))]

        raise MeasureError(f"{self.path}: no column {name} (found {' '.join(self.names)})")

    @property
    def time(self):
        time = self.column("time")
        if len(time) < 2:
            raise MeasureError(f"{self.path}: only {len(time)} time point")
        steps = np.diff(time)
        if not np.all(steps > 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise MeasureError(f"{self.path}: time does not increase at data row {row + 1}")
        return time


def read_wrdata(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # Skip comment lines at the top only. Generated test records carry one there, and the
    # header that ngspice writes starts with a blank, never with '#'.
    lines = text.splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines):
        raise MeasureError(f"{path}: empty record")

    # header
    names = lines[start].split()
    if not names:
        raise MeasureError(f"{path}:{start + 1}: blank header line")
    if all(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}:{start + 1}: no header of vector names (wr_vecnames not set?)")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}:{start + 1}: repeated column names (wr_singlescale not set?)")

    # rows
    rows = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        for field in fields:
            if NON_FINITE.fullmatch(field):
                raise MeasureError(f"{path}:{number}: non-finite value {field}")
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: not a number: {field!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: value out of range in data row {row + 1}")
    return Record(path, names, data)


def crossings(time, values, level, rising):
    """Times at which values pass level in one direction, interpolated between samples."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def record_path(argument, filename):
    if argument:
        return argument
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no data file given and SIGNOFF_DIR is not set (looking for {filename})")
    return os.path.join(folder, filename)


def report(measure):
    """Run measure() and print its figures, or nothing at all if any step fails."""
    script = os.path.basename(sys.argv[0])
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures:
        print(f"{name} = {value:.6g}")


def record_main(description, filename, measure):
    """Command line of a script that measures one wrdata record, by default $SIGNOFF_DIR/filename."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{filename})")
    arguments = parser.parse_args()
    report(lambda: measure(record_path(arguments.data, filename)))
