# Crossings, sweeps and long runs

The CI corners are tt, ss (1.62 V, 0 C), ff (1.98 V, 70 C) and fhl (ff at 1.62 V, 70 C). The runs below go further and are not part of CI. They were run once on the sources of this commit, with the core extracted, and each table names its command. A figure that misses a row says so.

## Crossings

Besides fhl, which is a CI corner, the ranges allow these crossings:

| Name | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| shc | ss | 1.98 V | 0 C | high |
| ss_rc_low | ss | 1.62 V | 0 C | low |
| ff_rc_high | ff | 1.98 V | 70 C | high |
| fs | fs | 1.8 V | 27 C | nominal |
| sf | sf | 1.8 V | 27 C | nominal |

`make crossings` runs each block's shortest benches there: ac, noise, stb, gmin, startup and pd for the input network and the core, wake at cnt = 0 for the whole front end with the sequencer, and the core's own gain bench (`signoff/crossings/raife_crossings.toml` and `raife_core_crossings.toml`).

| Figure | Limit | shc | ss_rc_low | ff_rc_high | fs | sf |
|---|---|---|---|---|---|---|
| ac.gain_db | 39 to 41 dB | 39.92 | 39.91 | 39.88 | 39.91 | 39.89 |
| ac.hp_hz | reported | 2.8e-5 | 3.6e-5 | 0.15 | 2.0e-3 | 1.5e-3 |
| ac.fold_margin_mv | at least 50 | 129 | 128 | 76 | 115 | 90 |
| ac.tail_margin_mv | at least 50 | 435 | 76 | 721 | 528 | 247 |
| ac.xp_err_mv | at most 50 | 0.40 | 2.12 | 0.16 | 0.20 | 0.59 |
| noise.vn_uvrms | at most 6 | 4.89 | 4.95 | 5.02 | 5.03 | 4.92 |
| stb.pm_dm_deg | at least 60 | 90.1 | 90.1 | 90.4 | 90.2 | 90.2 |
| stb.pm_cm_deg | at least 55 | 73.2 | 72.0 | 74.1 | 73.0 | 72.9 |
| gmin.gmin_shift_pct | at most 1 | 0.40 | 0.48 | 0.003 | 0.0002 | 0.0003 |
| startup.startup_us | at most 20 | 12.3 | 11.6 | 13.2 | 10.5 | 11.3 |
| startup.fast_iref_ua | 1.35 to 1.65 | 1.499 | 1.495 | 1.501 | 1.498 | 1.498 |
| pd.ipd_analog_na | at most 200 | 0.054 | 0.053 | 0.110 | 0.059 | 0.056 |
| pd.ipd_logic_na | reported | 0.43 | 0.043 | 2.16 | 0.18 | 0.22 |
WAKE_CORE_ROWS

Every block works at every crossing and meets every row there. The stretch row `cm_drift` (the estimated drift of the output common mode through the sense stacks over seconds) reads 11.2 mV at ss_rc_low against its 10 mV, from a held current of 0.001 fA, which is below what the solver resolves; it gates nothing.

Three faults were found at the crossings on the way here and mended. The stb op failed at shc once the transient fallback was turned off, and now starts from a nodeset (note on the transient op fallback). The iref pass gate ran out of gate drive at ss, 0 C, 1.62 V, and the start-up bench's trapezoidal ringing at ss_rc_low and ff_rc_high first hid it (note on the iref gate). The gmin shift of the high-pass corner was 2.7 % at shc and 3.2 % at ss_rc_low with gmin 1e-18 (note on gmin at the cold corners).

## THD against output swing

`make thd-sweep` drives the THD tone at several amplitudes at ss and fhl (`signoff sim signoff/raife.toml thd --corner ss,fhl --at tone=...`). The tone is given per electrode, so the differential input is four times the listed amplitude peak to peak.

THD_ROWS

## Wake with 30 mismatch seeds at ss

`make wake-mismatch` runs the wake at cnt = 0 and 15 with 30 fixed seeds at ss (`signoff sim signoff/raife.toml wake --corner ss --at cnt=0,15 --samples 30`).

WAKE_MM_ROWS
