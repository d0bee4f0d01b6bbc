# Crossings, sweeps and long runs

The CI corners are tt, ss (1.62 V, 0 C), ff (1.98 V, 70 C), fhl (ff at 1.62 V, 70 C) and sfc (sf at 1.62 V, 0 C). The runs below go further and are not part of CI. They were run on the sources of the commit that records them, with the core extracted, and each table names its command. A figure that misses a row says so.

## Crossings

Besides fhl and sfc, which are CI corners, the ranges allow these crossings:

| Name | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| shc | ss | 1.98 V | 0 C | high |
| ss_rc_low | ss | 1.62 V | 0 C | low |
| ff_rc_high | ff | 1.98 V | 70 C | high |
| fs | fs | 1.8 V | 27 C | nominal |
| sf | sf | 1.8 V | 27 C | nominal |
| fsc | fs | 1.62 V | 0 C | nominal |
| sfhl | sf | 1.62 V | 70 C | nominal |
| sfhh | sf | 1.98 V | 70 C | nominal |
| fshl | fs | 1.62 V | 70 C | nominal |
| fshh | fs | 1.98 V | 70 C | nominal |

`make crossings` runs each block's shorter benches there: ac, noise, stb, gmin, startup, pd and thd for the input network and the core, wake at cnt = 0 for the whole front end with the sequencer, and the core's own gain bench (`signoff/crossings/raife_crossings.toml` and `raife_core_crossings.toml`, with `--samples 0`).

| Figure | Limit | shc | ss_rc_low | ff_rc_high | fs | sf | fsc | sfhl | sfhh | fshl | fshh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ac.gain_db | 39 to 41 dB | 39.91 | 39.91 | 39.87 | 39.90 | 39.89 | 39.90 | 39.88 | 39.89 | 39.90 | 39.90 |
| ac.hp_hz | reported | 2.8e-05 | 3.6e-05 | 0.146 | 2.0e-03 | 1.5e-03 | 4.9e-05 | 0.161 | 0.161 | 0.187 | 0.187 |
| ac.fold_margin_mv | at least 50 mV | 129 | 128 | 75.8 | 115 | 89.7 | 116 | 86.9 | 87.3 | 113 | 113 |
| ac.tail_margin_mv | at least 50 mV | 484 | 123 | 770 | 577 | 296 | 350 | 188 | 548 | 469 | 829 |
| ac.xp_err_mv | at most 50 mV | 0.017 | 0.210 | 0.561 | 0.174 | 0.083 | 0.335 | 0.046 | 0.593 | 0.631 | 0.889 |
| ac.xp_drift_mv | at most 50 mV, stretch | 16.8 | 27.6 | 1.83 | 0.595 | 0.044 | 8.39 | 0.157 | 1.99 | 2.21 | 2.59 |
| ac.cm_drift_mv | at most 10 mV, stretch | 9.58 | 15.2 | 2.50 | 0.590 | 0.306 | 2.14 | 0.209 | 2.72 | 2.60 | 3.54 |
| noise.vn_uvrms | at most 6 uVrms | 4.94 | 4.98 | 5.24 | 5.09 | 4.97 | 4.99 | 5.26 | 5.26 | 5.43 | 5.40 |
| noise.vn_pseudo_uvrms | at most 1 uVrms, stretch | 0.011 | 0.014 | 0.634 | 0.074 | 0.064 | 0.013 | 0.699 | 0.710 | 0.764 | 0.766 |
| thd.swing_vpp | at least 1.4 Vpp | 1.48 | 1.48 | 1.47 | 1.48 | 1.48 | 1.48 | 1.47 | 1.47 | 1.46 | 1.47 |
| thd.thd_pct | at most 1 % | 0.090 | 0.095 | 0.201 | 0.129 | 0.086 | 0.077 | 0.245 | 0.238 | 0.490 | 0.395 |
| thd.cm_err_mv | at most 10 mV | 0.580 | 0.274 | 0.910 | 0.218 | 0.346 | 0.424 | 0.348 | 1.16 | 0.565 | 1.22 |
| stb.pm_dm_deg | at least 60 deg | 90.1 | 90.1 | 90.4 | 90.2 | 90.3 | 90.2 | 90.3 | 90.3 | 90.2 | 90.2 |
| stb.pm_cm_deg | at least 55 deg | 73.2 | 71.8 | 74.1 | 72.9 | 72.9 | 72.7 | 73.1 | 73.2 | 73.2 | 73.3 |
| gmin.gmin_shift_pct | at most 1 % | 0.404 | 0.477 | 2.9e-03 | 2.0e-04 | 6.5e-05 | 0.334 | 3.1e-04 | 1.4e-03 | 5.0e-03 | 2.2e-03 |
| startup.startup_us | at most 20 us | 10.0 | 9.97 | 12.4 | 9.84 | 9.10 | 6.79 | 11.5 | 11.8 | 11.4 | 11.7 |
| startup.fast_iref_ua | 1.35 to 1.65 uA | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 |
| pd.ipd_analog_na | at most 200 nA | 0.054 | 0.052 | 0.111 | 0.059 | 0.056 | 0.053 | 0.114 | 0.115 | 0.101 | 0.102 |
| pd.ipd_logic_na | reported | 0.429 | 0.043 | 2.16 | 0.177 | 0.216 | 0.045 | 0.644 | 1.24 | 0.882 | 1.53 |
| core_gain.a0_db | at least 72 dB | 81.1 | 80.8 | 77.3 | 80.0 | 78.9 | 79.9 | 78.4 | 78.6 | 79.6 | 79.8 |
| wake.wake_us, cnt = 0 | at most 100 us | 43.7 | 43.7 | 43.7 | 43.7 | 43.7 | 43.7 | 43.7 | 43.7 | 43.7 | 43.7 |
| wake.cm_final_mv, cnt = 0 | -3 to 3 mV | 0.485 | 0.169 | 0.716 | 0.089 | 0.225 | -0.432 | 0.167 | 0.946 | 0.416 | 0.909 |
| wake.cm_settle_us, cnt = 0 | reported | 15.0 | 12.9 | 18.1 | 16.6 | 13.4 | 16.6 | 13.7 | 15.8 | 16.1 | 17.5 |
| wake.cm_margin_cycles, cnt = 0 | at least 10 cycles | 18.0 | 20.1 | 14.9 | 16.4 | 19.6 | 16.4 | 19.3 | 17.2 | 16.9 | 15.5 |

Every row is met at every crossing. The stretch rows are missed where they were before: `noise_stretch` everywhere (4.94 to 5.43 uVrms against 4), and `cm_drift` at ss_rc_low (15.2 mV against 10), an estimate from a held current below 0.1 fA, where the solver's own noise sets it. The new crossings are no worse than the CI corners next to them. fshl, with slow NMOS at the hot end and low supply, has the highest THD (0.49 %) and noise (5.43 uVrms), and among the new crossings sfhl has the least tail margin (188 mV).

The figures are from `make crossings` (`signoff sim signoff/crossings/raife_crossings.toml ac noise stb gmin startup pd thd --corner ... --samples 0`, then `wake --at cnt=0` and the core's `core_gain`) on the sources that make the output common mode 0.8 V and add sfc. The runs that found the faults mended on the way here are described in the design review.

## THD against output swing

`make thd-sweep` drives the THD tone at several amplitudes at ss and fhl (`signoff sim signoff/raife.toml thd --corner ss,fhl --at tone=...`, extracted core). The tone is given per electrode, so the differential input is four times the listed amplitude peak to peak.

| Tone per electrode | ss: swing | ss: THD | fhl: swing | fhl: THD |
|---|---|---|---|---|
| 3.75 mV (the thd bench) | 1.480 Vpp | 0.0933 % | 1.466 Vpp | 0.238 % |
| 4.00 mV | 1.575 Vpp | 0.17 % | 1.556 Vpp | 0.414 % |
| 4.25 mV | 1.666 Vpp | 0.344 % | 1.638 Vpp | 0.735 % |
| 4.50 mV | 1.748 Vpp | 0.678 % | 1.711 Vpp | 1.24 % |
| 4.75 mV | 1.822 Vpp | 1.17 % | 1.774 Vpp | 1.92 % |
| 5.00 mV | 1.888 Vpp | 1.76 % | 1.829 Vpp | 2.7 % |
| 5.25 mV | 1.949 Vpp | 2.4 % | 1.876 Vpp | 3.55 % |
| 5.50 mV | 2.006 Vpp | 3.06 % | 1.919 Vpp | 4.43 % |

THD stays under 1 % up to about 1.80 Vpp at ss, 0 C, 1.62 V and about 1.68 Vpp at fhl, against the 1.4 Vpp of the swing row. With the output common mode at 0.85 V these were 1.95 and 1.74 Vpp. The 50 mV lower common mode takes that much from the bottom of the swing, where the NMOS cascode and sink need about 0.4 V. The peak output CM error stays under 3 mV at every tone. Above 1 % the thd rows of the sweep are missed, as they must be, and the sweep goes on.

## Wake with 30 mismatch seeds at ss and sfc

`make wake-mismatch` runs the wake at cnt = 0 and 15 with 30 fixed seeds at ss and at sfc (`signoff sim signoff/raife.toml wake --corner ss,sfc --at cnt=0,15 --samples 30`, extracted core).

| Figure | ss, cnt = 0 | ss, cnt = 15 | sfc, cnt = 0 | sfc, cnt = 15 | Limit |
|---|---|---|---|---|---|
| wake.wake_us | 43.701 to 43.703 | 58.701 to 58.703 | 42.702 to 43.702 | 58.700 to 58.702 | at most 100 |
| wake.dm_final_mv | -2.26 to 2.29 | -2.26 to 2.29 | -2.28 to 2.30 | -2.28 to 2.30 | -10 to 10 |
| wake.cm_final_mv | -7.24 to 7.07 | -7.26 to 7.06 | -9.14 to 4.80 | -9.15 to 4.80 | -10 to 10 |
| wake.cm_settle_us | 12.48 to 18.87 | 12.48 to 20.86 | 10.98 to 22.61 | 10.98 to 22.60 | reported |
| wake.cm_margin_cycles | 14.1 to 20.5 | 29.1 to 35.5 | 12.4 to 22.0 | 27.4 to 37.0 | at least 10 |

Every one of the 120 runs ends inside both 10 mV bands, and the CM enters its band at least 12.4 cycles before cm_rst falls. The output common mode has the least margin: seed 17 at sfc ends 9.15 mV below vcm. 19 of the 120 runs end outside the 5 mV of the row wake_seeds_cm_half, which is missed, as in CI (note on DC gain in the CM loop).

In seed 26 at sfc with cnt = 0, bias_en rose on the second clock edge after en instead of the third, so cm_rst and amp_rst fell one cycle early and the wake read 42.70 us. The first synchroniser flop's new value reached the second within the same edge. Seed 9 shows the same race as a one-cycle pulse on bias_en (note on the wake seeds at sfc). The benches drive the clock with 5 ns edges, beyond the 1.2 ns edges for which the sequencer is timed, and this stands in signoff/pending until the benches' clock edge or the synchroniser is mended.
