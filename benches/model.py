"""Model bench: block runs at the corner give the model its figures, and the model's wake is
compared with the transistors' wake at the same corner."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from waveform import MeasureError, crossings, read_wrdata, report
import wake

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BAND = 10e-3
COUNT = 0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MODEL_SOURCES = ["rtl/raife_seq.sv", "model/raife_amp.sv", "model/raife_afe_model.sv",
                 "model/raife_wake_tb.sv"]
AC_FIGURES = ["dm_op_mv", "cm_op_mv", "gain_db", "gain_phase_deg", "hp_hz", "lp_hz", "vn_uvrms"]


# Decks

def compose(deck, header, netlist, target, params=()):
    """The deck with the corner's header and cells in front, its own includes made absolute."""
    with open(os.path.join(ROOT, deck), encoding="ascii") as handle:
        lines = handle.read().splitlines()

    out = [lines[0], f".include {header}", f".include {netlist}"]
    out += [f".param {name}={value}" for name, value in params]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    with open(target, "w", encoding="ascii") as handle:
        handle.write("\n".join(out) + "\n")


def run_ngspice(deck, folder):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w", encoding="ascii") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise MeasureError(f"ngspice failed on {os.path.basename(deck)}: {detail} (see {log})")
    return text


def printed_figures(text, names, source):
    """The named 'name = number' lines of a log. A meas line and its echo may both print a
    figure, so a repeat must agree."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: {name} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {name} is not finite")
            if name in found and not math.isclose(found[name], value, rel_tol=1e-5, abs_tol=1e-12):
                raise MeasureError(f"{source}: {name} printed as {found[name]:.6g} and as {value:.6g}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return found


# Figures of the block transient

def mean_over(time, values, start, stop):
    window = (time >= start) & (time < stop)
    if not window.any():
        raise MeasureError(f"no samples from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    return float(values[window].mean())


def first_edge(time, values, rising, after, name):
    edges = crossings(time, values, 0.5 * values.max(), rising)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"{name} never {'rises' if rising else 'falls'}")
    return float(edges[0])


def slew_rate(time, values, start, stop, span=0.5e-6):
    """Largest change over span within the window, in V/us."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window]
    grid = np.arange(t[0], t[-1] - span, span / 10)
    if len(grid) < 2:
        raise MeasureError("step window too short for a slew rate")
    late = np.interp(grid + span, t, v)
    early = np.interp(grid, t, v)
    return float(np.max(np.abs(late - early)) / (span * 1e6))


def limit_reached(time, values, start, stop, name):
    """Extreme of the window, which must be flat over its last 10 us."""
    window = (time >= start) & (time < stop)
    tail = window & (time >= stop - 10e-6)
    extreme = values[window].max() if name == "positive" else values[window].min()
    spread = np.ptp(values[tail])
    if spread > 0.02 * abs(extreme):
        raise MeasureError(f"the {name} step does not reach a limit (moves {spread * 1e3:.3g} mV "
                           f"over the last 10 us)")
    return float(extreme)


def transient_figures(path):
    record = read_wrdata(path)
    time = record.time
    bias_en = record.column("v(bias_en)")
    cm_rst = record.column("v(cm_rst)")
    amp_rst = record.column("v(amp_rst)")
    outp = record.column("v(outp)")
    outn = record.column("v(outn)")
    vcm = record.column("v(vcm)")
    elp = record.column("v(elp)")
    eln = record.column("v(eln)")
    common = 0.5 * (outp + outn) - vcm
    differential = outp - outn
    vin = elp - eln

    t_bias = first_edge(time, bias_en, True, time[0], "bias_en")
    t_cm = first_edge(time, cm_rst, False, t_bias, "cm_rst")
    t_release = first_edge(time, amp_rst, False, t_cm, "amp_rst")

    # input steps, up then down
    base = mean_over(time, vin, t_release, t_release + 1e-6)
    high = vin.max()
    if high - base < 5e-3:
        raise MeasureError("no differential input step after release")
    t_up = first_edge(time, vin - base, True, t_release, "the input step")
    downs = crossings(time, vin, base, rising=False)
    downs = downs[downs > t_up]
    if len(downs) == 0:
        raise MeasureError("the input never steps down")
    t_down = float(downs[0])

    # CM dip and recovery at bias start
    reset = (time >= t_bias) & (time < t_cm)
    outside = reset & (np.abs(common) > BAND)
    if not outside.any():
        raise MeasureError("the output CM never leaves the band after bias start")
    if abs(common[reset][-1]) > BAND:
        raise MeasureError("the output CM is outside the band when cm_rst falls")
    index = np.nonzero(outside)[0]
    first = index[0]
    t_leave = np.interp(BAND, [abs(common[first - 1]), abs(common[first])], time[first - 1:first + 1])
    t_band = wake.band_entry(time[reset], common[reset], "the output CM after bias start")
    peak = index[np.argmax(np.abs(common[index]))]

    figures = {
        "cm_delay_us": (t_leave - t_bias) * 1e6,
        "cm_peak_us": (time[peak] - t_bias) * 1e6,
        "cm_peak_v": float(common[peak]),
        "cm_band_us": (t_band - t_bias) * 1e6,
        "cm_reset_v": mean_over(time, common, t_cm - 1e-6, t_cm),
        "cm_hold_v": mean_over(time, common, t_release - 1e-6, t_release),
        "dm_reset_v": mean_over(time, differential, t_release - 1e-6, t_release),
        "cm_run_v": mean_over(time, common, t_up - 2e-6, t_up),
    }
    figures["dm_step_v"] = mean_over(time, differential, t_up - 2e-6, t_up) - figures["dm_reset_v"]

    # slew and limits
    figures["slew_v_per_us"] = min(slew_rate(time, differential, t_up, t_down),
                                   slew_rate(time, differential, t_down, time[-1]))
    figures["sat_pos_v"] = limit_reached(time, differential, t_up, t_down, "positive")
    figures["sat_neg_v"] = limit_reached(time, differential, t_down, time[-1], "negative")
    return figures


def ac_figures(text, source):
    found = printed_figures(text, AC_FIGURES, source)
    phase = math.radians(found["gain_phase_deg"])
    if abs(math.cos(phase)) < 0.9:
        raise MeasureError(f"{source}: phase {found['gain_phase_deg']:.4g} deg at 100 Hz is not mid-band")
    return {
        "gain_db": found["gain_db"],
        "gain_sign": 1.0 if math.cos(phase) > 0 else -1.0,
        "hp_hz": found["hp_hz"],
        "lp_hz": found["lp_hz"],
        "dm_run_v": 1e-3 * found["dm_op_mv"],
        "noise_uvrms": found["vn_uvrms"],
    }


# Model in Icarus

def run_model(folder, figures, count, record):
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")

    # the transistors' transient is noiseless, so the model's noise is off here
    figures = dict(figures, noise_uvrms=0.0)
    simulate(binary, figures, ["+step_ns=100", f"+cnt={count}", f"+record={record}"], folder)


def simulate(binary, figures, plusargs, folder):
    """Run a compiled model testbench with every figure given, logging to folder/model.log."""
    arguments = [f"+{name}={value:.9g}" for name, value in figures.items()] + plusargs
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w", encoding="ascii") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise MeasureError(f"the model failed (see {folder}/model.log)")
    defaults = [line for line in result.stdout.splitlines() if line.endswith("(default)")]
    if defaults:
        raise MeasureError(f"the model ran on a default figure: {defaults[0]}")


def wake_time(path):
    return dict(wake.wake_figures(read_wrdata(path)))["wake_us"]


def measure():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # blocks
    ac_deck = os.path.join(folder, "model_ac.sp")
    compose("benches/model_ac.sp", header, netlist, ac_deck)
    figures = ac_figures(run_ngspice(ac_deck, folder), ac_deck)

    tran_deck = os.path.join(folder, "model_tran.sp")
    compose("benches/model_tran.sp", header, netlist, tran_deck)
    run_ngspice(tran_deck, folder)
    figures.update(transient_figures(os.path.join(folder, "model_tran.dat")))

    # transistors' wake, the wake bench's own deck
    wake_deck = os.path.join(folder, "wake.sp")
    compose("benches/wake.sp", header, netlist, wake_deck, [("cnt", COUNT)])
    run_ngspice(wake_deck, folder)
    transistor_us = wake_time(os.path.join(folder, "wake.dat"))

    # model's wake
    record = os.path.join(folder, "model_wake.dat")
    run_model(folder, figures, COUNT, record)
    model_us = wake_time(record)

    error_pct = 100 * abs(model_us - transistor_us) / transistor_us

    # the model's figures at this corner, for long records run outside CI
    with open(os.path.join(folder, "model_figures.txt"), "w", encoding="ascii") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.9g}\n")

    comparison = [("transistor_wake_us", transistor_us), ("model_wake_us", model_us),
                  ("wake_error_pct", error_pct)]
    with open(os.path.join(folder, "model_wake.txt"), "w", encoding="ascii") as handle:
        for name, value in comparison:
            handle.write(f"{name} = {value:.9g}\n")

    return list(figures.items()) + comparison


if __name__ == "__main__":
    report(measure)
