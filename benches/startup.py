"""Start-up time of the bias generator, from a supply ramp or a bias_en edge to settled branch currents."""

import numpy as np

from waveform import MeasureError, crossings, read_wrdata, record_main

BAND = 0.1
SUPPLY_DONE = 0.99
ENABLE_HIGH = 0.95
FINAL_WINDOW = 20e-6
CURRENTS = ("vdda", "iref")


def last_exit(time, current, reference, start, stop, name):
    """Time after start at which current last leaves the 10 % band around reference, before stop."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"{name}: no sample between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    excess = np.abs(current - reference) - BAND * abs(reference)
    outside = excess > 0
    window = np.nonzero(inside)[0]
    if outside[window[-1]]:
        raise MeasureError(f"{name}: {current[window[-1]] * 1e6:.4g} uA is outside 10 % of "
                           f"{reference * 1e6:.4g} uA at {time[window[-1]] * 1e6:.4g} us")
    late = window[outside[window]]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    return t0 + e0 * (t1 - t0) / (e0 - e1) - start


def copy_figures(record, time, prefix):
    supply = record.column(f"{prefix}_supply")
    enable = record.column(f"{prefix}_enable")
    currents = {name: record.column(f"{prefix}_{name}") for name in CURRENTS}

    # settled values, from the end of the record
    if time[-1] - time[0] < 2 * FINAL_WINDOW:
        raise MeasureError(f"record shorter than {2 * FINAL_WINDOW * 1e6:.3g} us")
    tail = time >= time[-1] - FINAL_WINDOW
    final = {name: float(np.mean(values[tail])) for name, values in currents.items()}
    for name, value in final.items():
        if value <= 0:
            raise MeasureError(f"{prefix} {name} current settles at {value * 1e6:.4g} uA")
    if enable[-1] < 0.5 * supply[-1]:
        raise MeasureError(f"{prefix} bias_en is low at the end of the record")

    # supply ramp done, then every bias_en rise after it
    top = supply[-1]
    if top <= 0:
        raise MeasureError(f"{prefix} supply ends at {top:.4g} V")
    ramp = crossings(time, supply, SUPPLY_DONE * top, rising=True)
    if len(ramp) == 0:
        raise MeasureError(f"{prefix} supply never reaches {SUPPLY_DONE:.0%} of its final value")
    if enable[np.searchsorted(time, ramp[0])] < 0.5 * top:
        raise MeasureError(f"{prefix} bias_en is low when the supply ramp ends")
    # A window closes as soon as bias_en starts to fall, because iref stops within nanoseconds.
    rises = crossings(time, enable, 0.5 * top, rising=True)
    falls = crossings(time, enable, ENABLE_HIGH * top, rising=False)
    starts = [ramp[0]] + [edge for edge in rises if edge > ramp[0]]

    times = []
    for start in starts:
        later = falls[falls > start]
        stop = later[0] if len(later) else time[-1]
        times.append(max(last_exit(time, currents[name], final[name], start, stop, f"{prefix} {name}")
                         for name in CURRENTS))
    return times, final


def measure(path):
    record = read_wrdata(path)
    time = record.time

    fast, fast_final = copy_figures(record, time, "fast")
    slow, slow_final = copy_figures(record, time, "slow")
    if len(fast) < 2:
        raise MeasureError("fast: bias_en never rises again after the supply ramp")

    return [
        ("startup_us", max(fast + slow) * 1e6),
        ("fast_ramp_us", fast[0] * 1e6),
        ("toggle_us", max(fast[1:]) * 1e6),
        ("slow_ramp_us", slow[0] * 1e6),
        ("fast_vdda_ua", fast_final["vdda"] * 1e6),
        ("fast_iref_ua", fast_final["iref"] * 1e6),
        ("slow_vdda_ua", slow_final["vdda"] * 1e6),
        ("slow_iref_ua", slow_final["iref"] * 1e6),
    ]


if __name__ == "__main__":
    record_main(__doc__, "startup.dat", measure)
