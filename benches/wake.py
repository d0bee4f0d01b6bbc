"""Wake-up time of the front end, from enable to settled differential and common-mode output."""

import numpy as np

from waveform import MeasureError, crossings, read_wrdata, record_main

BAND = 10e-3
MIN_RECORD = 200e-6


def band_entry(time, error, name):
    """Time after which |error| stays within BAND to the end of the record."""
    outside = np.abs(error) > BAND
    if outside[-1]:
        raise MeasureError(f"{name} error {error[-1] * 1e3:.3g} mV is outside +/-10 mV at the end of the record")
    if not outside.any():
        return time[0]

    last = np.nonzero(outside)[0][-1]
    level = BAND if error[last] > 0 else -BAND
    t0, t1 = time[last], time[last + 1]
    v0, v1 = error[last], error[last + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def measure(path):
    record = read_wrdata(path)
    time = record.time
    enable = record.column("v(en)")
    reset = record.column("v(amp_rst)")
    outp = record.column("v(outp)")
    outn = record.column("v(outn)")
    vcm = record.column("v(vcm)")

    # enable and amplifier release
    if enable.max() <= 0:
        raise MeasureError("en is never high")
    rises = crossings(time, enable, 0.5 * enable.max(), rising=True)
    if len(rises) == 0:
        raise MeasureError("en never rises")
    t_en = rises[0]

    if time[-1] - t_en < MIN_RECORD:
        raise MeasureError(f"record ends {(time[-1] - t_en) * 1e6:.4g} us after en, 200 us needed")

    if reset.max() <= 0:
        raise MeasureError("amp_rst is never high")
    falls = crossings(time, reset, 0.5 * reset.max(), rising=False)
    falls = falls[falls >= t_en]
    if len(falls) == 0:
        raise MeasureError("amp_rst never falls after en rises")
    t_rel = falls[0]

    # settling of both output errors
    differential = outp - outn
    common = 0.5 * (outp + outn) - vcm
    t_settle = max(band_entry(time, differential, "differential"),
                   band_entry(time, common, "common-mode"),
                   t_rel)

    return [
        ("wake_us", (t_settle - t_en) * 1e6),
        ("release_us", (t_rel - t_en) * 1e6),
        ("dm_final_mv", differential[-1] * 1e3),
        ("cm_final_mv", common[-1] * 1e3),
    ]


if __name__ == "__main__":
    record_main(__doc__, "wake.dat", measure)
