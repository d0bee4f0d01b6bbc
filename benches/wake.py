"""Wake-up time of the front end, from enable to settled differential and common-mode output,
and the settling of the analog outputs against the sequencer's edges."""

import numpy as np

from waveform import MeasureError, crossings, read_wrdata, record_main

BAND = 10e-3
MIN_RECORD = 200e-6


def band_entry(time, error, name):
    """Time after which |error| stays within BAND to the end of the record."""
    return settle_time(time, error, time[0], name)


def settle_time(time, error, start, name):
    """Last entry of |error| into BAND at or after start, or start if it never leaves the band."""
    outside = np.abs(error) > BAND
    if outside[-1]:
        raise MeasureError(f"{name} error {error[-1] * 1e3:.3g} mV is outside +/-10 mV at the end of the record")
    late = np.nonzero(outside & (time >= start))[0]
    if len(late) == 0:
        return start

    return band_crossing(time, error, late[-1])


def band_crossing(time, error, index):
    """Time at which error comes back inside BAND between samples index and index + 1."""
    level = BAND if error[index] > 0 else -BAND
    t0, t1 = time[index], time[index + 1]
    v0, v1 = error[index], error[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_edge(time, values, name, rising, after):
    if values.max() <= 0:
        raise MeasureError(f"{name} is never high")
    edges = crossings(time, values, 0.5 * values.max(), rising)
    edges = edges[edges >= after]
    if len(edges) == 0:
        raise MeasureError(f"{name} never {'rises' if rising else 'falls'} after {after * 1e6:.4g} us")
    return edges[0]


def clock_period(time, clock, start, stop):
    """Mean period of the rising clock edges from start to stop, which must be evenly spaced."""
    if clock.max() <= 0:
        raise MeasureError("clk is never high")
    edges = crossings(time, clock, 0.5 * clock.max(), rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising clk edges from bias_en to cm_rst, at least 3 needed")
    spacing = np.diff(edges)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if np.max(np.abs(spacing - period)) > 0.01 * period:
        raise MeasureError(f"clk period varies from {spacing.min() * 1e6:.4g} to {spacing.max() * 1e6:.4g} us")
    return period


def release_edges(record):
    """Rise of en and the first fall of amp_rst after it."""
    time = record.time
    t_en = first_edge(time, record.column("v(en)"), "en", rising=True, after=time[0])
    if time[-1] - t_en < MIN_RECORD:
        raise MeasureError(f"record ends {(time[-1] - t_en) * 1e6:.4g} us after en, "
                           f"{MIN_RECORD * 1e6:.4g} us needed")
    t_release = first_edge(time, record.column("v(amp_rst)"), "amp_rst", rising=False, after=t_en)
    return t_en, t_release


def output_errors(record):
    outp = record.column("v(outp)")
    outn = record.column("v(outn)")
    return outp - outn, 0.5 * (outp + outn) - record.column("v(vcm)")


def wake_figures(record):
    """Wake time and final errors, from en, amp_rst and the outputs alone, which is all that
    the model's records carry."""
    time = record.time
    t_en, t_release = release_edges(record)
    differential, common = output_errors(record)
    t_settle = max(band_entry(time, differential, "differential"),
                   band_entry(time, common, "common-mode"),
                   t_release)

    return [
        ("wake_us", (t_settle - t_en) * 1e6),
        ("release_us", (t_release - t_en) * 1e6),
        ("dm_final_mv", differential[-1] * 1e3),
        ("cm_final_mv", common[-1] * 1e3),
    ]


def cm_settled(time, common, t_bias, t_bridges):
    """Start of the stretch inside the band that holds when the bridges start to open, or the
    last entry of the record when the CM is still outside then."""
    if abs(np.interp(t_bridges, time, common)) > BAND:
        return settle_time(time, common, t_bridges, "common-mode")

    outside = np.abs(common) > BAND
    before = np.nonzero(outside & (time >= t_bias) & (time < t_bridges))[0]
    if len(before) == 0:
        return t_bias
    return band_crossing(time, common, before[-1])


def settling_figures(record):
    """Analog settling from the sequencer's own edges, with no floor at the amp_rst release."""
    time = record.time
    t_en, t_release = release_edges(record)
    differential, common = output_errors(record)
    t_bias = first_edge(time, record.column("v(bias_en)"), "bias_en", rising=True, after=t_en)
    cm_reset = record.column("v(cm_rst)")
    t_cm_release = first_edge(time, cm_reset, "cm_rst", rising=False, after=t_bias)

    # The CM is judged where cm_rst starts to fall, because the bridges' own charge moves it
    # by a few millivolts before the mid-supply crossing.
    starts = crossings(time, cm_reset, 0.9 * cm_reset.max(), rising=False)
    t_bridges = starts[starts <= t_cm_release][-1]

    # The CM's own settling ends with the cm_rst release. The amp_rst release pulls the CM
    # out of its band again for up to a nanosecond, which wake_us already covers.
    t_cm = cm_settled(time, common, t_bias, t_bridges)
    t_dm = settle_time(time, differential, t_release, "differential")

    # The cycle is read from the clk edges that the count runs on, never taken as 1 us.
    period = clock_period(time, record.column("v(clk)"), t_bias, t_cm_release)

    return [
        ("cm_settle_us", (t_cm - t_bias) * 1e6),
        ("dm_settle_us", (t_dm - t_release) * 1e6),
        ("cm_margin_cycles", (t_cm_release - t_cm) / period),
    ]


def measure(path):
    record = read_wrdata(path)
    return wake_figures(record) + settling_figures(record)


if __name__ == "__main__":
    record_main(__doc__, "wake.dat", measure)
