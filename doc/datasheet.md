# Raife ECG front end, datasheet

Raife is a duty-cycled ECG front end for a wearable patch SoC on SKY130 at 1.8 V. The electrodes are AC-coupled through 20 pF input capacitors into a fully differential amplifier with 200 fF feedback capacitors, so the mid-band gain is 40 dB and the electrodes' DC offset is stored on the input capacitors. PMOS pseudo-resistors across the feedback capacitors set a high-pass corner well below 1 Hz. The OTA is a PMOS-input folded cascode whose NMOS cascodes take their gate from a wide-swing bias, and a continuous-time CMFB loop holds the output common mode at vcm. A small sequencer brings the amplifier out of power-down through a reset window, after which ready rises and the outputs are settled.

The figures below come from ngspice runs through the sign-off command on the kit's models. Each figure says whether it was taken on the extracted core (the drawn OTA, bias and CMFB amplifier, with the input network and the sequencer as schematic), on the schematic, or from the real-number model.

## Pins

| Pin | Direction | Description |
|---|---|---|
| elp, eln | input | Electrode inputs, AC-coupled through 20 pF each |
| outp, outn | output | Differential output, common mode at vcm, for 0.5 pF each |
| vcm | input | Output common-mode reference, 0.8 V, kept on in power-down |
| iref | input | 1.5 uA reference current sourced into the pin, blocked in power-down |
| clk | input | 1 MHz sequencer clock; it may stop once ready is high and in power-down |
| rst_n | input | Sequencer reset, active low, asynchronous |
| en | input | Wake request, asynchronous to clk; low is power-down |
| cnt3 to cnt0 | input | Reset hold count, sampled once per wake |
| ready | output | High once the amplifier is released and settled |
| vdda | supply | Analog supply |
| vddd | supply | Sequencer supply, at the same voltage as vdda |
| vss | ground | Common ground and substrate |

The transistor-level top is the subcircuit `raife_afe` in `spice/raife_afe.spice`, with the pins in the order elp eln outp outn vcm iref clk rst_n en cnt3 cnt2 cnt1 cnt0 ready vdda vddd vss.

## Operating conditions

| Parameter | Value |
|---|---|
| vdda, vddd | 1.62 to 1.98 V, equal |
| Temperature | 0 to 70 C |
| vcm | 0.8 V, driven through 1 kohm in the testbenches |
| iref | 1.5 uA from a PMOS mirror with real compliance |
| Load | 0.5 pF on each output |
| Electrodes | 51 kohm in parallel with 47 nF each, 300 mV differential offset |
| Clock | 1 MHz, edges of at most 1.2 ns for the sequencer's timing (the testbenches drive 5 ns edges through 1 kohm) |

The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C), ff (1.98 V, 70 C, low R and C) fhl (ff devices, 1.62 V, 70 C, low R and C), which is the hot end at low supply where switch leakage and output headroom are worst, and sfc (sf devices, 1.62 V, 0 C, nominal R and C), where the slow PMOS input pair and its tail have least headroom.

## Characteristics

Each cell gives the figure on the extracted core, the schematic figure in parentheses, and the model's figure in brackets where the model has one. `make datasheet` makes the table on the sources of this commit. The extracted figures come from `signoff sim signoff/raife.toml ac wake top thd power pd noise stb cmrr gmin startup model icmr --corner tt,ss,ff,fhl,sfc --samples 0 --out build/ds_ext` and, for the rows with seeds, from `signoff sim signoff/raife.toml wake cmrr --corner tt,sfc --out build/ds_seeds`. The schematic figures come from the first command with `--schematic`, and the model's from the model bench's runs in the first command, which are the runs that `make ecg` makes. Rows with seeds run at tt and, where the row says so, at sfc, on the extracted core, and give the range over every seed.

<!-- rows: begin -->
| Row | Figure | Limit | tt | ss | ff | fhl | sfc |
|---|---|---|---|---|---|---|---|
| gain | ac.gain_db | 39 to 41 dB | 39.90 (39.90) [39.90] | 39.91 (39.91) [39.91] | 39.87 (39.87) [39.87] | 39.87 (39.87) [39.87] | 39.89 (39.89) [39.89] |
| hp_corner | ac.hp_hz | reported | 0.0016 (0.0016) [0.0016] | 2.8e-05 (2.8e-05) [2.8e-05] | 0.1905 (0.1906) [0.1905] | 0.1905 (0.1906) [0.1905] | 3e-05 (3e-05) [3e-05] |
| noise | noise.vn_uvrms | at most 6 uVrms | 5.019 (5.003) [5.02] | 4.941 (4.928) [4.943] | 5.388 (5.369) [5.121] | 5.4 (5.382) [5.126] | 4.92 (4.904) [4.923] |
| noise_stretch | noise.vn_uvrms | at most 4 uVrms, stretch | 5.019 (5.003) [5.02] | 4.941 (4.928) [4.943] | 5.388 (5.369) [5.121] | 5.4 (5.382) [5.126] | 4.92 (4.904) [4.923] |
| swing | thd.swing_vpp | at least 1.4 Vpp | 1.477 (1.478) | 1.48 (1.481) | 1.468 (1.469) | 1.466 (1.467) | 1.478 (1.478) |
| thd | thd.thd_pct | at most 1 % | 0.1022 (0.09948) | 0.09334 (0.09075) | 0.2039 (0.2001) | 0.2382 (0.2344) | 0.05971 (0.05824) |
| pm_dm | stb.pm_dm_deg | at least 60 deg | 90.21 (90.46) | 90.16 (90.40) | 90.34 (90.60) | 90.37 (90.62) | 90.28 (90.52) |
| pm_cm | stb.pm_cm_deg | at least 55 deg | 72.91 (75.16) | 73.06 (75.18) | 72.89 (75.18) | 72.86 (75.10) | 72.81 (74.88) |
| cmrr | cmrr.cmrr_db, 30 seeds | at least 55 dB | 69.43 to 99.38 |  |  |  | 61.23 to 100.0 |
| wake, cnt = 0 | wake.wake_us | at most 100 us | 43.70 (43.70) | 43.70 (43.70) | 43.70 (43.70) | 43.70 (43.70) | 43.70 (43.70) |
| wake, cnt = 15 | wake.wake_us | at most 100 us | 58.70 (58.70) | 58.70 (58.70) | 58.70 (58.70) | 58.70 (58.70) | 58.70 (58.70) |
| power | power.power_uw | at most 50 uW | 35.02 (35.02) | 31.36 (31.36) | 38.60 (38.60) | 31.49 (31.49) | 31.34 (31.34) |
| pd_analog | pd.ipd_analog_na | at most 200 nA | 0.05592 (0.0259) | 0.05229 (0.02052) | 0.1113 (0.07376) | 0.11 (0.06719) | 0.04939 (0.01978) |
| pd_logic | pd.ipd_logic_na | reported | 0.1566 (0.1566) | 0.04306 (0.04306) | 2.162 (2.162) | 1.158 (1.158) | 0.05292 (0.05292) |
| function_tt | top.gain_db | 39 to 41 dB | 39.90 (39.90) | 39.91 (39.91) | 39.87 (39.87) | 39.86 (39.87) | 39.89 (39.89) |
| function | top.gain_db | 39 to 41 dB | 39.90 (39.90) | 39.91 (39.91) | 39.87 (39.87) | 39.86 (39.87) | 39.89 (39.89) |
| model_wake | model.wake_error_pct | at most 15 % | 0.0031 (0.003) | 0.0049 (0.0049) | 0.0024 (0.0024) | 0.0013 (0.0013) | 0.0035 (0.0035) |
| fold_margin | ac.fold_margin_mv | at least 50 mV | 102.4 (102.4) | 128.5 (128.5) | 75.80 (75.80) | 75.54 (75.54) | 90.34 (90.12) |
| tail_margin | ac.tail_margin_mv | at least 50 mV | 434.2 (434.2) | 123.3 (123.9) | 770.2 (769.6) | 410.2 (409.6) | 71.69 (72.46) |
| op_controls | ac.ctl_err_mv | at most 50 mV | 2.2e-13 (2.2e-13) | 0 (0) | 2.2e-13 (2.2e-13) | 0 (0) | 0 (0) |
| op_inputs | ac.xp_err_mv | at most 50 mV | 0.08134 (0.08133) | 0.2099 (0.2082) | 0.5607 (0.558) | 0.2382 (0.2357) | 2.166 (2.147) |
| xp_drift | ac.xp_drift_mv | at most 50 mV, stretch | 0.2118 (0.2117) | 27.58 (18.71) | 1.826 (1.817) | 0.8149 (0.8096) | 16.71 (13.14) |
| cm_drift | ac.cm_drift_mv | at most 10 mV, stretch | 0.5004 (0.3744) | 15.23 (15.93) | 2.495 (2.486) | 1.065 (1.055) | 16.43 (25.27) |
| noise_controls | noise.ctl_err_mv | at most 50 mV | 2.2e-13 (2.2e-13) | 0 (0) | 2.2e-13 (2.2e-13) | 0 (0) | 0 (0) |
| noise_inputs | noise.xp_err_mv | at most 50 mV | 0.08134 (0.08133) | 0.2099 (0.2395) | 0.5607 (0.558) | 0.2382 (0.2357) | 2.166 (2.137) |
| stb_controls | stb.ctl_err_mv | at most 50 mV | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| stb_inputs | stb.xp_err_mv | at most 50 mV | 0.08134 (0.08132) | 0.2099 (0.2083) | 0.5607 (0.5664) | 0.2382 (0.2343) | 2.166 (2.145) |
| cmrr_inputs | cmrr.xp_err_mv, 30 seeds | at most 50 mV | 0.8081 to 7.649 |  |  |  | 0.4055 to 9.602 |
| cmrr_cold | cmrr.cmrr_db, 30 seeds | at least 55 dB | 69.43 to 99.38 |  |  |  | 61.23 to 100.0 |
| wake_seeds, cnt = 0 | wake.wake_us, 10 seeds | at most 100 us | 43.70 |  |  |  | 43.70 |
| wake_seeds, cnt = 15 | wake.wake_us, 10 seeds | at most 100 us | 58.70 |  |  |  | 58.70 |
| wake_seeds_dm, cnt = 0 | wake.dm_final_mv, 10 seeds | -10 to 10 mV | -1.181 to 2.285 |  |  |  | -1.063 to 2.301 |
| wake_seeds_dm, cnt = 15 | wake.dm_final_mv, 10 seeds | -10 to 10 mV | -1.18 to 2.285 |  |  |  | -1.062 to 2.3 |
| wake_seeds_cm, cnt = 0 | wake.cm_final_mv, 10 seeds | -10 to 10 mV | -4.328 to 7.305 |  |  |  | -6.325 to 4.8 |
| wake_seeds_cm, cnt = 15 | wake.cm_final_mv, 10 seeds | -10 to 10 mV | -4.339 to 7.296 |  |  |  | -6.33 to 4.797 |
| wake_seeds_cm_half, cnt = 0 | wake.cm_final_mv, 10 seeds | -5 to 5 mV | -4.328 to 7.305 |  |  |  | -6.325 to 4.8 |
| wake_seeds_cm_half, cnt = 15 | wake.cm_final_mv, 10 seeds | -5 to 5 mV | -4.339 to 7.296 |  |  |  | -6.33 to 4.797 |
| wake_cm_margin, cnt = 0 | wake.cm_margin_cycles | at least 10 cycles | 17.56 (18.60) | 18.52 (18.60) | 15.91 (17.33) | 17.70 (18.79) | 19.85 (19.82) |
| wake_cm_margin, cnt = 15 | wake.cm_margin_cycles | at least 10 cycles | 32.58 (33.57) | 33.52 (33.61) | 30.91 (32.33) | 32.71 (33.79) | 34.85 (34.82) |
| wake_cm_margin_seeds, cnt = 0 | wake.cm_margin_cycles, 10 seeds | at least 10 cycles | 16.36 to 19.21 |  |  |  | 17.74 to 22.02 |
| wake_cm_margin_seeds, cnt = 15 | wake.cm_margin_cycles, 10 seeds | at least 10 cycles | 31.37 to 34.20 |  |  |  | 32.75 to 37.02 |
| wake_cm_settle, cnt = 0 | wake.cm_settle_us | reported | 15.43 (14.40) | 14.48 (14.40) | 17.09 (15.66) | 15.29 (14.21) | 13.15 (13.18) |
| wake_cm_settle, cnt = 15 | wake.cm_settle_us | reported | 15.42 (14.43) | 14.48 (14.39) | 17.08 (15.67) | 15.29 (14.20) | 13.15 (13.18) |
| wake_dm_settle, cnt = 0 | wake.dm_settle_us | reported | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| wake_dm_settle, cnt = 15 | wake.dm_settle_us | reported | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| startup | startup.startup_us | at most 20 us | 10.32 (10.17) | 12.29 (12.56) | 10.09 (9.764) | 9.617 (9.26) | 7.099 (7.204) |
| startup_iref | startup.fast_iref_ua | 1.35 to 1.65 uA | 1.498 (1.498) | 1.495 (1.495) | 1.501 (1.501) | 1.497 (1.497) | 1.496 (1.496) |
| startup_iref_slow | startup.slow_iref_ua | 1.35 to 1.65 uA | 1.498 (1.498) | 1.495 (1.495) | 1.501 (1.501) | 1.497 (1.497) | 1.496 (1.496) |
| gmin_shift | gmin.gmin_shift_pct | at most 1 % | 0.00062 (0.0026) | 0.4044 (0.4087) | 0.0042 (0.001) | 0.0042 (0.0041) | 0.4599 (0.49) |
| cm_static, cnt = 0 | wake.cm_final_mv | -3 to 3 mV | 0.3232 (0.3186) | 0.1055 (0.1058) | 0.662 (0.6522) | -0.256 (-0.2628) | -1.952 (-1.918) |
| cm_static, cnt = 15 | wake.cm_final_mv | -3 to 3 mV | 0.3123 (0.3119) | 0.08582 (0.08774) | 0.6501 (0.6464) | -0.2613 (-0.2659) | -1.957 (-1.923) |
| thd_cm_error | thd.cm_err_mv | at most 10 mV | 0.4439 (0.4252) | 0.2075 (0.1946) | 0.8778 (0.8479) | 0.2404 (0.2461) | 1.9 (1.868) |
| noise_pseudo | noise.vn_pseudo_uvrms | at most 1 uVrms, stretch | 0.06565 (0.06566) | 0.01074 (0.0096) | 0.8234 (0.8234) | 0.8165 (0.8166) | 0.01177 (0.01132) |
<!-- rows: end -->

The noise rows are ngspice's .noise with three sources added as current sources from the op, because the kit's models leave them silent: each feedback stack's 4kT/R, the shot noise of the currents held at xp and xn, and the 4kT G of the reset tees' junctions and channels on xp and xn. The stacks and held currents are 0.82 uVrms at ff and fhl and less than 0.07 uVrms elsewhere, nearly all of the pseudo-resistors' share. The reset tees add about 1.5 uVrms at ff and fhl and 0.12 uVrms at tt. Together they raise the total at ff and fhl from 5.13 and 5.14 to 5.39 and 5.40 uVrms. The gain, high-pass corner and noise in the model column are the figures that the model bench takes from its own ac and noise runs of the same blocks, with the wire loads of the top level added, so the gain sits within 0.01 dB and the corner within 0.3 % of the extracted column. The model bench's noise run does not add the three sources, so the model's noise sits up to 5 % under the extracted figure at ff and fhl. The model's wake time is its own simulation, driven by the RTL sequencer, and is compared with the transistors' in the row model_wake. The stretch rows noise_stretch, xp_drift and cm_drift are missed at some corners: the noise is 4.9 to 5.4 uVrms against the 4 uVrms stretch, and the drift estimates at ss and sfc rest on held currents below 0.1 fA, where the solver's own noise sets them. The row wake_seeds_cm_half, the output CM within 5 mV over the seeds, is missed at tt and sfc and stands in signoff/pending.

## Input common-mode range

In operation the OTA's inputs sit at the output common mode, which the CMFB loop holds at vcm. The icmr bench drives both OTA inputs from one source, lets the CMFB loop hold the outputs at vcm through a resistive sense of their common mode, and sweeps the inputs from 0 to 1.9 V to find where the tail, an input device or a folding sink leaves saturation.

| Corner | Lower limit | Upper limit (tail) | vcm |
|---|---|---|---|
| tt | 0 V (pair and sinks stay saturated) | 1.24 V | 0.8 V |
| ss | 0 V (pair and sinks stay saturated) | 0.93 V | 0.8 V |
| ff | 0.11 V | 1.58 V | 0.8 V |
| fhl | 0.11 V | 1.22 V | 0.8 V |
| sfc | 0 V (pair and sinks stay saturated) | 0.87 V | 0.8 V |

vcm sits inside this range at every corner. At sf, 0 C, 1.62 V 73 mV are left above it, the same edge that the tail_margin row guards (72 mV above V_SD,sat in the ac bench's op). The output common mode was lowered from 0.85 V to 0.8 V for this corner, where 0.85 V left only 23 mV (note on the input headroom at sf, 0 C). These limits are from `signoff sim signoff/raife.toml icmr --corner tt,ss,ff,fhl,sfc --samples 0` on the extracted core.

## Power

At tt the front end draws 17.96 uA from vdda and 1.50 uA of iref, 35.0 uW in all, against the 50 uW of the specification (power bench, extracted core, `build/ds_ext`). The split by block comes from `make power-blocks`, which puts each block of the core on its own supply source in the run-state op of the schematic at tt. Its total, 17.96 uA, equals the power bench's transient.

| Block | Current from vdda at tt | Power at 1.8 V |
|---|---|---|
| OTA (tail and top sources) | 8.99 uA | 16.2 uW |
| Bias generator | 7.49 uA | 13.5 uW |
| CMFB amplifier | 1.48 uA | 2.7 uW |
| Input network (switch drivers, clamps) | below 1 pA | 0 |
| iref, drawn by the bias from the reference | 1.50 uA | 2.7 uW |
| Sequencer (vddd) | 0.17 nA | 0.3 nW |
| Total | 19.46 uA | 35.0 uW |

At every corner (power and pd benches, extracted core, `build/ds_ext`; power-down current with en low, after the clock has stopped):

| Corner | vdda current | iref | Logic (vddd) | Power | Power-down, vdda | Power-down, logic |
|---|---|---|---|---|---|---|
| tt | 17.96 uA | 1.498 uA | 0.171 nA | 35.0 uW | 0.0561 nA | 0.157 nA |
| ss | 17.87 uA | 1.495 uA | 0.0482 nA | 31.4 uW | 0.0525 nA | 0.0432 nA |
| ff | 18.00 uA | 1.501 uA | 2.08 nA | 38.6 uW | 0.111 nA | 2.16 nA |
| fhl | 17.94 uA | 1.497 uA | 1.13 nA | 31.5 uW | 0.109 nA | 1.16 nA |
| sfc | 17.85 uA | 1.496 uA | 0.0547 nA | 31.3 uW | 0.0494 nA | 0.0529 nA |

## Wake sequence

In power-down (en or rst_n low) the sequencer holds bias_en low and amp_rst and cm_rst high, and ready low. The bias is off and blocks iref, the power-down clamps hold outp and outn at vcm, the reset switches tie xp and xn to the outputs, and the CM sense bridges tie cms to them. Every high-impedance node therefore starts a wake from vcm. en and rst_n clear the sequencer without a clock edge, so power-down also works with the clock stopped.

When en rises, it passes a two-flop synchroniser, and bias_en rises on the third rising clock edge. The bias starts and the output common mode dips by a few hundred millivolts before the CMFB loop pulls it back, all inside the reset window. Meanwhile each side of the amplifier is a follower with the OTA's full gain, so the input capacitors store the electrodes' offset and the OTA's offset. The CM sense bridges open 8 cycles before the reset, and then amp_rst falls and ready rises together.

| Event | Rising clock edge after en | Time after en at cnt = 0 | at cnt = 15 |
|---|---|---|---|
| bias_en rises | 3 | 2.7 us | 2.7 us |
| cm_rst falls | 36 + cnt | 35.7 us | 50.7 us |
| amp_rst falls, ready rises | 44 + cnt | 43.7 us | 58.7 us |

The times are for en rising 0.3 us before a clock edge, as in the testbenches. en is asynchronous, so in general ready rises 43 to 44 us plus cnt cycles after en at 1 MHz. At every corner and in every mismatch seed of the wake runs, the outputs are already inside their 10 mV bands when amp_rst falls, so the wake time is the release time. The analog settling is printed beside it: the output common mode enters its band 13.1 to 17.1 us after bias_en rises (`wake.cm_settle_us` at the five corners), 15.9 to 19.8 cycles before cm_rst falls at cnt = 0 (`wake.cm_margin_cycles`, at least 10 cycles by the row wake_cm_margin), and the differential output does not leave its band after the release (`wake.dm_settle_us` is 0).

![Wake at tt](plots/wake.png)

## Real-number model

`model/raife_amp.sv` models the amplifier in fixed steps, and `model/raife_afe_model.sv` wraps it with the RTL sequencer so that en, cnt, clk and ready behave as they do in the transistors. In each step the differential input passes the high-pass corner, the mid-band gain with its sign, the closed-loop pole with the slew limit, and a clip at the output limits. The output common mode is held at vcm in power-down, follows the dip and recovery after bias_en, and steps to its levels with cm_rst and amp_rst released. The input-referred noise is white, seeded, and sized so that its share from 1 to 500 Hz equals the .noise figure. ngspice's devices are silent in transient, so this noise is an estimate from .noise, not a simulation.

The model bench (`benches/model.py`, bench `model`) takes every figure from block runs at the corner on the same netlists as the other benches: an op, ac and .noise run of the input network and the core (`benches/model_ac.sp`), and a transient of the same blocks with bias_en, cm_rst and amp_rst stepped and two 25 mV input steps that drive the outputs to their limits (`benches/model_tran.sp`). It then runs the transistor wake deck and the model's wake at the same corner and compares the wake times (row model_wake, at most 15 %).

The model's figures at each corner (`make ecg`, which runs the model bench on the extracted core):

| Figure | Unit | tt | ss | ff | fhl |
|---|---|---|---|---|---|
| Mid-band gain | dB | 39.90 | 39.91 | 39.87 | 39.87 |
| Sign of outp - outn against elp - eln |  | +1 | +1 | +1 | +1 |
| High-pass corner | Hz | 0.0016 | 2.8e-05 | 0.19 | 0.19 |
| Closed-loop pole | kHz | 76.5 | 76.3 | 74.8 | 74.4 |
| Slew rate, differential | V/us | 1.03 | 1.03 | 1.01 | 1.01 |
| Differential output limit, positive | V | 1.360 | 1.325 | 1.255 | 1.204 |
| Differential output limit, negative | V | -1.357 | -1.323 | -1.253 | -1.202 |
| Input noise, 1 to 500 Hz | uVrms | 5.04 | 4.99 | 5.14 | 5.14 |
| CM dip starts after bias_en | us | 1.47 | 0.00 | 1.41 | 1.47 |
| CM extreme after bias_en | us | 4.09 | 4.56 | 5.06 | 4.12 |
| CM extreme | mV | -674 | -819 | -475 | -532 |
| CM within 10 mV after bias_en | us | 15.9 | 17.3 | 17.1 | 15.5 |
| CM error after release | mV | -0.27 | -2.22 | 1.92 | -2.67 |
| Differential step at release | mV | -0.077 | -0.087 | -0.062 | -0.071 |
| Wake, transistors, cnt = 0 | us | 43.70 | 43.70 | 43.70 | 43.70 |
| Wake, model, cnt = 0 | us | 43.70 | 43.70 | 43.70 | 43.70 |
| Wake-time error (row model_wake) | % | 0.00307 | 0.00511 | 0.00242 | 0.00133 |

The wake time of the transistors is the release time at every corner, because the outputs are already in their bands when amp_rst falls, and the model reproduces it through the same RTL sequencer. The model's CM dip has the transistors' depth, time and recovery, but falls as one straight ramp where the transistors' CM falls in two steps (plot in the wake section). At ss the CM error leaves the band right at the bias_en edge, so its delay reads 0.

### Long ECG record

`make ecg` runs the model bench at each corner and then a 10 s synthetic ECG record through the model with each corner's figures (`tests/cases/ecg_record.py`, 72 beats a minute with a 1 mV R wave, baseline wander of 0.3 mV at 0.25 Hz and 0.15 mV at 0.07 Hz, and 50 Hz mains of 20 mV common mode and 30 uV differential on the 300 mV electrode offset). The model rejects the common-mode mains entirely, because it has no path from input common mode to output.

Results of `make ecg` (the in-band gain is the ratio of output to input power from 1 to 40 Hz over the record after its first second):

| Corner | Gain, 1 to 40 Hz (dB) | 50 Hz in (uV) | 50 Hz out (mV) | Output peak (mV) |
|---|---|---|---|---|
| tt | 39.87 | 30.4 | 3.11 | 125 |
| ss | 39.88 | 30.4 | 3.12 | 125 |
| ff | 39.83 | 30.4 | 3.09 | 120 |
| fhl | 39.82 | 30.4 | 3.09 | 120 |

The 50 Hz line at the output is the differential 30 uV times the gain. The output peaks at 125 mV, about a tenth of the differential output limit.

![ECG record through the model](plots/ecg.png)

## Sequencer

The sequencer is `rtl/raife_seq.sv`, synthesised by Yosys to sky130_fd_sc_hd cells and simulated as that netlist in every transistor run. Its self-checking testbench wakes the RTL sequencer and the model at every count, drops en and pulses rst_n in the middle of a count, releases rst_n with en high, stops the clock in power-down and restarts it, and checks that ready never rises before the outputs are in their bands and that power-down follows at once when en falls. A reset test in Icarus starts with every input unknown and counts every unknown output from the moment rst_n is asserted, on the RTL and on the netlist. The stock OpenROAD flow places and routes the sequencer on sky130hd and times it at the kit's slow and fast views with a 5 % derate.

| Figure | Bench | Result |
|---|---|---|
| Failed checks | `seq.failures` | 0 |
| Unknown outputs after reset | `seq.unknowns` | 0 |
| Routing, antenna and electrical violations | `flow.violations` | 0 |
| Worst slack, ss -40 C 1.60 V view | `flow.slack_slow_ns` | 0.64 ns (hold) |
| Worst slack, ff 100 C 1.95 V view | `flow.slack_fast_ns` | 0.17 ns (hold) |

These come from `signoff sim signoff/raife.toml seq flow --corner tt` on the sources of this commit. The clock pin is timed with edges of 1.2 ns, which is what the SoC must deliver. The routed block is about 60 x 60 um with 776 um2 of cells.

## Drawn core

The core (OTA, bias and CMFB amplifier) is drawn by `scripts/draw_raife_core.py` and measures 173.9 x 133.4 um (23 205 um2). It passes KLayout's and Magic's DRC and matches `spice/raife_core.spice` in LVS with 88 devices (`signoff run signoff/raife_core.toml`). The input network and the sequencer are not drawn in this version.

![Drawn core](raife_core.png)

## Plots

`scripts/plot_datasheet.py` writes the plots in `doc/plots` from the model bench's runs (as in `make ecg`), the ECG record run through the model at each corner, and `make thd-sweep`.

![Closed-loop gain](plots/gain.png)

![Input-referred noise density](plots/noise.png)

![THD against output swing](plots/thd.png)
