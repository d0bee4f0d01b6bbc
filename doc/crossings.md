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

`make crossings` runs each block's shortest benches there: ac, noise, stb, gmin, startup and pd for the input network and the core, wake at cnt = 0 for the whole front end with the sequencer, and the core's own gain bench (`signoff/crossings/raife_crossings.toml` and `raife_core_crossings.toml`). The run recorded here also took the wake's 10 fixed mismatch seeds at cnt = 0 to each crossing; `make crossings` now leaves them out (`--samples 0`) to keep it short.

The noise row was run again once the noise bench integrated up to 500 Hz instead of 446.7 Hz (note on the noise band), with `signoff sim signoff/crossings/raife_crossings.toml noise --corner shc,ss_rc_low,ff_rc_high,fs,sf --samples 0`. The other rows are from the run described above.

| Figure | Limit | shc | ss_rc_low | ff_rc_high | fs | sf |
|---|---|---|---|---|---|---|
| ac.gain_db | 39 to 41 dB | 39.92 | 39.91 | 39.88 | 39.91 | 39.89 |
| ac.hp_hz | reported | 2.8e-5 | 3.6e-5 | 0.15 | 2.0e-3 | 1.5e-3 |
| ac.fold_margin_mv | at least 50 | 129 | 128 | 76 | 115 | 90 |
| ac.tail_margin_mv | at least 50 | 435 | 76 | 721 | 528 | 247 |
| ac.xp_err_mv | at most 50 | 0.40 | 2.12 | 0.16 | 0.20 | 0.59 |
| noise.vn_uvrms | at most 6 | 4.96 | 5.02 | 5.09 | 5.10 | 4.99 |
| stb.pm_dm_deg | at least 60 | 90.1 | 90.1 | 90.4 | 90.2 | 90.2 |
| stb.pm_cm_deg | at least 55 | 73.2 | 72.0 | 74.1 | 73.0 | 72.9 |
| gmin.gmin_shift_pct | at most 1 | 0.40 | 0.48 | 0.003 | 0.0002 | 0.0003 |
| startup.startup_us | at most 20 | 12.3 | 11.6 | 13.2 | 10.5 | 11.3 |
| startup.fast_iref_ua | 1.35 to 1.65 | 1.499 | 1.495 | 1.501 | 1.498 | 1.498 |
| pd.ipd_analog_na | at most 200 | 0.054 | 0.053 | 0.110 | 0.059 | 0.056 |
| pd.ipd_logic_na | reported | 0.43 | 0.043 | 2.16 | 0.18 | 0.22 |
| core_gain.a0_db | at least 72 | 81.4 | 81.0 | 77.6 | 80.3 | 79.1 |
| wake.wake_us, cnt = 0 | at most 100 | 43.7 | 43.7 | 43.7 | 43.7 | 43.7 |
| wake.dm_final_mv, cnt = 0 | -10 to 10 | 0.001 | 0.001 | 0.002 | 0.002 | 0.001 |
| wake.cm_final_mv, cnt = 0 | -10 to 10 | 0.08 | -1.85 | 0.21 | -0.38 | -0.35 |
| wake.dm_final_mv, 10 seeds | -10 to 10 | -1.1 to 2.3 | -1.2 to 2.3 | -1.1 to 2.3 | -1.2 to 2.3 | -1.1 to 2.3 |
| wake.cm_final_mv, 10 seeds | -10 to 10 | -4.6 to 7.2 | -6.2 to 4.7 | -4.4 to 7.2 | -4.8 to 6.8 | -4.8 to 6.7 |

Every block works at every crossing and meets every row there. The stretch row `cm_drift` (the estimated drift of the output common mode through the sense stacks over seconds) reads 11.2 mV at ss_rc_low against its 10 mV, from a held current of 0.001 fA, which is below what the solver resolves; it gates nothing.

Three faults were found at the crossings on the way here and mended. The stb op failed at shc once the transient fallback was turned off, and now starts from a nodeset (note on the transient op fallback). The iref pass gate ran out of gate drive at ss, 0 C, 1.62 V, and the start-up bench's trapezoidal ringing at ss_rc_low and ff_rc_high first hid it (note on the iref gate). The gmin shift of the high-pass corner was 2.7 % at shc and 3.2 % at ss_rc_low with gmin 1e-18 (note on gmin at the cold corners).

## THD against output swing

`make thd-sweep` drives the THD tone at several amplitudes at ss and fhl (`signoff sim signoff/raife.toml thd --corner ss,fhl --at tone=...`). The tone is given per electrode, so the differential input is four times the listed amplitude peak to peak.

| Tone per electrode | ss: swing | ss: THD | fhl: swing | fhl: THD |
|---|---|---|---|---|
| 3.75 mV (the thd bench) | 1.483 Vpp | 0.045 % | 1.469 Vpp | 0.198 % |
| 4.00 mV | 1.580 Vpp | 0.067 % | 1.561 Vpp | 0.328 % |
| 4.25 mV | 1.677 Vpp | 0.111 % | 1.648 Vpp | 0.547 % |
| 4.50 mV | 1.771 Vpp | 0.204 % | 1.728 Vpp | 0.894 % |
| 4.75 mV | 1.859 Vpp | 0.409 % | 1.799 Vpp | 1.400 % |
| 5.00 mV | 1.937 Vpp | 0.784 % | 1.860 Vpp | 2.062 % |
| 5.25 mV | 2.006 Vpp | 1.318 % | 1.912 Vpp | 2.85 % |
| 5.50 mV | 2.067 Vpp | 1.959 % | 1.957 Vpp | 3.71 % |

THD stays under 1 % up to about 1.95 Vpp at ss, 0 C, 1.62 V and about 1.74 Vpp at fhl, against the 1.4 Vpp of the swing row. The peak output CM error stays under 2.7 mV up to 1 % of THD and reaches 3.7 mV at fhl with the 5.5 mV tone. The table is from `make thd-sweep` on the sources that add the datasheet, which gave the same figures as the earlier run at every tone that both ran. Above 1 % the thd rows of the sweep are missed, as they must be, and make goes on.

## Wake with 30 mismatch seeds at ss

`make wake-mismatch` runs the wake at cnt = 0 and 15 with 30 fixed seeds at ss (`signoff sim signoff/raife.toml wake --corner ss --at cnt=0,15 --samples 30`).

| Figure | cnt = 0 | cnt = 15 | Limit |
|---|---|---|---|
| wake.wake_us | 43.701 to 43.703 | 58.701 to 58.703 | at most 100 |
| wake.dm_final_mv | -2.26 to 2.30 | -2.26 to 2.30 | -10 to 10 |
| wake.cm_final_mv | -9.05 to 4.74 | -9.07 to 4.73 | -10 to 10 |

Every one of the 60 runs passes. The output common mode has the least margin: seed 17 ends 9.07 mV below vcm, 0.93 mV inside the band. Its static CM error (the mismatch between sinks, tail and top sources, divided by the CMFB's transconductance) is what the reset stores, and the bias-start dip is settled by then.
