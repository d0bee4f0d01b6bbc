#!/usr/bin/env python3
"""Write the datasheet's table of rows from two runs of signoff sim, one on the extracted core and
one on the schematic, and the model bench's figures, between the markers in doc/datasheet.md."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss", "ff", "fhl", "sfc"]
BEGIN = "<!-- rows: begin -->"
END = "<!-- rows: end -->"

# rows whose figure the model also gives, and the model's name for it (and the wake at cnt = 0)
MODEL = {"gain": "gain_db", "hp_corner": "hp_hz", "noise": "noise_uvrms", "noise_stretch": "noise_uvrms"}


class TableError(Exception):
    pass


def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows += config.get("spec", [])
    return rows


def values(folder):
    """Every value of every row, keyed by row, corner and the rest of its 'where'."""
    path = os.path.join(folder, "values.csv")
    table = {}
    try:
        with open(path, newline="", encoding="ascii") as handle:
            for record in csv.DictReader(handle):
                where = record["where"].split()
                corner, rest = where[0], " ".join(where[1:])
                sampled = re.search(r"sample \d+", rest) is not None
                rest = re.sub(r"\s*sample \d+", "", rest)
                value = float(record["value"])
                if not math.isfinite(value):
                    raise TableError(f"{path}: {record['row']} at {record['where']} is not finite")
                table.setdefault((record["row"], corner, rest, sampled), []).append(value)
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    except (KeyError, ValueError, IndexError) as error:
        raise TableError(f"{path}: not a values table ({error})") from None
    return table


def model_figures(folder, corner):
    figures = {}
    for name in ("model_figures.txt", "model_wake.txt"):
        path = os.path.join(folder, corner, name)
        try:
            with open(path, encoding="ascii") as handle:
                for line in handle:
                    figure, value = line.split(" = ")
                    figures[figure] = float(value)
        except OSError as error:
            raise TableError(f"{path}: cannot read ({error})") from None
        except ValueError:
            raise TableError(f"{path}: not a figure file") from None
    return figures


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 0.01:
        return f"{value:.4g}" if magnitude < 10 else f"{value:.2f}"
    return f"{value:.2g}"


def span(found):
    if not found:
        return None
    low, high = min(found), max(found)
    if len(found) == 1 or math.isclose(low, high, rel_tol=1e-4, abs_tol=1e-12):
        return number(low)
    return f"{number(low)} to {number(high)}"


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']} {unit}"
    elif "min" in row:
        text = f"at least {row['min']} {unit}"
    elif "max" in row:
        text = f"at most {row['max']} {unit}"
    else:
        text = "reported"
    if row.get("stretch") and ("min" in row or "max" in row):
        text += ", stretch"
    return text.strip()


def table(rows, extracted, schematic, models):
    lines = ["| Row | Figure | Limit | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        name = row["name"]
        # a row with seeds shows only its seeds, and a row without them only nominal runs
        sampled = "samples" in row
        keys = sorted({key[2] for key in list(extracted) + list(schematic)
                       if key[0] == name and key[3] == sampled})
        if not keys:
            continue
        for rest in keys:
            cells = []
            for corner in CORNERS:
                ext = span(extracted.get((name, corner, rest, sampled), []))
                sch = span(schematic.get((name, corner, rest, sampled), []))
                cell = ext if ext is not None else ""
                if sch is not None:
                    cell += f" ({sch})"
                figure = MODEL.get(name) or (rest == "cnt=0.0" and name == "wake" and "model_wake_us")
                if figure and corner in models and cell:
                    cell += f" [{number(models[corner][figure])}]"
                cells.append(cell.strip())
            label = name + (f", {rest.replace('=', ' = ').replace('.0', '')}" if rest else "")
            samples = f", {row['samples']} seeds" if "samples" in row else ""
            lines.append(f"| {label} | {row['figure']}{samples} | {limit(row)} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", required=True, nargs="+",
                        help="spec folders of signoff sim runs on the extracted core")
    parser.add_argument("--schematic", required=True, help="spec folder of a signoff sim --schematic run")
    parser.add_argument("--model", help="folder of the model bench's runs, one folder per corner")
    parser.add_argument("--config", default="signoff/raife.toml")
    parser.add_argument("--limits", default="signoff/raife.limits.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args()

    try:
        rows = rows_of([arguments.limits, arguments.config])
        models = {}
        if arguments.model:
            models = {corner: model_figures(arguments.model, corner) for corner in CORNERS}
        extracted = {}
        for folder in arguments.extracted:
            for key, found in values(folder).items():
                extracted.setdefault(key, []).extend(found)
        lines = table(rows, extracted, values(arguments.schematic), models)
        with open(arguments.datasheet, encoding="utf-8") as handle:
            text = handle.read()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise TableError(f"{arguments.datasheet}: needs one {BEGIN} and one {END}")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        text = head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail
        with open(arguments.datasheet, "w", encoding="utf-8") as handle:
            handle.write(text)
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
