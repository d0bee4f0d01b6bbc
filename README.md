# Raife

Raife is a duty-cycled ECG front end for a wearable patch SoC, built on SKY130 at 1.8 V. A capacitively coupled, fully differential amplifier gives 40 dB of gain from the electrodes to the ADC driver, and a small SystemVerilog sequencer wakes it from power-down to a settled output in well under 100 us. The OTA is a PMOS-input folded cascode whose NMOS cascodes are biased by a wide-swing generator, so that the folding nodes keep at least 50 mV above saturation at ss, 0 C, 1.62 V without giving up a threshold of output swing. The output common mode is 0.8 V, low enough that the lvt input pair's tail stays 50 mV above saturation with slow PMOS at 0 C and 1.62 V.

```
            +--------------------------------+
 elp ------>| raife_input                    |--- xp, xn ---->+----------------------+
 eln ------>| Cin 100 units, Cf 1 unit,      |<-- outp, outn -| raife_core (drawn)   |---> outp, outn
            | pseudo-resistor stacks,        |--- cms ------->| folded-cascode OTA,  |     0.5 pF each
            | CM sense units, tee switches,  |                | wide-swing bias,     |
            | power-down clamps              |                | CMFB amplifier       |<--- vcm, iref
            +--------------------------------+                +----------------------+
                 ^ amp_rst  ^ cm_rst                                    ^ bias_en
               +-+----------+-------------------------------------------+
               | raife_seq (SystemVerilog, sky130_fd_sc_hd cells)        |---> ready
               +---------------------------------------------------------+
                 ^ clk (1 MHz), rst_n, en, cnt[3:0]
```

The core (OTA, bias and CMFB amplifier) is drawn by `scripts/draw_raife_core.py` and every row of the front end is simulated on its extracted netlist. The input network and the sequencer stay schematic.

The drawing has four regions, each in its own p+ guard ring, around a routing channel of met3 tracks that met4 columns reach from the regions' pads. The input pair (upper left) is a common-centroid array of ten fingers a side with dummies, in an n-well ring on its tail, above the four tail units. The bias generator (upper right) keeps its NMOS replicas on the edge that faces the folding sinks across the channel and its PMOS replicas together in the other half. The OTA load (lower left) holds the sinks in two interdigitated rows, the cascode pairs, and one row of the vcmfb diode with the twelve small top sources, so that the diode and the devices it sets match. The CMFB pair (lower right) is an ABBA row with dummies over its tail.

![Drawn core](doc/raife_core.png)

The drawn core measures 173.9 x 133.4 um (23 205 um2) and carries 1753 fF of extracted wiring capacitance (`signoff run signoff/raife_core.toml`, Magic extraction, capacitance only). It passes KLayout's and Magic's DRC and matches `spice/raife_core.spice` in LVS with 88 devices. Its own row, the open-loop gain of the core alone at 1 Hz, is 77.1 to 80.8 dB over tt, ss, ff, fhl and sfc (the clean-clone CI run) against the 72 dB that the gain budget needs.

## Results

The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C), ff (1.98 V, 70 C, low R and C), fhl, the fast and hot end at low supply (ff, 1.62 V, 70 C, low R and C), where switch leakage and output headroom are worst, and sfc (sf, 1.62 V, 0 C, nominal R and C), where the slow PMOS input pair and its tail have least headroom. The figures come from `make datasheet` on the sources of this commit, which runs every bench at every corner with `signoff sim` on the extracted core and again with `--schematic`, and writes this table with `scripts/datasheet_table.py`. Each cell gives the extracted figure at that corner, with the schematic one in parentheses. Rows with seeds run at tt and, where the row says so, at sfc, and give the range over every seed, on the extracted core only. The [datasheet](doc/datasheet.md) has the same table with the model's figures beside them, and the pins, operating conditions, input common-mode range, power by block, wake timing and plots.

<!-- rows: begin -->
| Row | Figure | Limit | tt | ss | ff | fhl | sfc |
|---|---|---|---|---|---|---|---|
| gain | ac.gain_db | 39 to 41 dB | 39.90 (39.90) | 39.91 (39.91) | 39.87 (39.87) | 39.87 (39.87) | 39.89 (39.89) |
| hp_corner | ac.hp_hz | reported | 0.0016 (0.0016) | 2.8e-05 (2.8e-05) | 0.1905 (0.1906) | 0.1905 (0.1906) | 3e-05 (3e-05) |
| noise | noise.vn_uvrms | at most 6 uVrms | 5.019 (5.003) | 4.941 (4.928) | 5.388 (5.369) | 5.4 (5.382) | 4.92 (4.904) |
| noise_stretch | noise.vn_uvrms | at most 4 uVrms, stretch | 5.019 (5.003) | 4.941 (4.928) | 5.388 (5.369) | 5.4 (5.382) | 4.92 (4.904) |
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

The wide-swing bias leaves the folding sinks 128 mV above V_DS,sat at ss, 0 C, 1.62 V on the extracted core (`fold_margin_mv` from the op of the ac bench), against the 50 mV that the specification asks for.

The noise figure is ngspice's .noise of the whole front end, with three sources added that the kit's models leave out. The pfet_01v8 elements of the feedback stacks sit at V_DS = 0, where the model makes almost no noise, so the noise bench adds each stack's 4kT/R and the shot noise of the current held at xp and xn as current sources across the stacks, sized from the op. Together they are 0.81 uVrms at ff and fhl and less than 0.07 uVrms at the other corners, and they make up nearly all of the pseudo-resistors' share that the row noise_pseudo judges. The inner devices of the reset tees on xp and xn are silent at zero bias in the same way, so the bench adds their 4kT G too, from the junction and channel conductance in the op. They are 1.46 uVrms at ff, 1.57 uVrms at fhl and 0.12 uVrms at tt, and they count in the total but not in the pseudo-resistors' share. With all three the total at ff and fhl rises from 5.13 and 5.14 to 5.39 and 5.40 uVrms (the table above, extracted core). The note on pseudo-resistor and reset tee noise has the details.

Over 10 fixed mismatch seeds at tt and at sfc the wake ends with the differential output within 2.3 mV of zero, at cnt = 0 and 15 (extracted, rows `wake_seeds_dm` and `wake_seeds_cm`). The output common mode ends between -4.3 and +7.3 mV from vcm at tt and between -6.3 and +4.8 mV at sfc. That is inside the 10 mV band, but not inside the 5 mV that the row wake_seeds_cm_half asks, because the CM loop's DC gain is still only that of the CMFB's diode-loaded pair (note on DC gain in the CM loop). On a matched part the output common mode ends within 2 mV of vcm at every corner (row cm_static). Runs outside CI (the crossings of the supply and temperature ranges, THD against swing, and 30 wake seeds at ss and sfc) are recorded in [doc/crossings.md](doc/crossings.md).

Every open item is listed in `signoff/pending` with its reason, and CI prints that list.

## Running it

| Command | What it does | Time |
|---|---|---|
| `make demo` | Builds the sequencer netlist and the drawn core, then wakes the whole front end at tt (cnt = 0) and amplifies a 2 mV, 200 Hz tone, printing `wake_us` and `gain_db` | about 3 min |
| `make test` | Runs the tests of the measurement scripts, the decks' own measures, the generated files and the drawing, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` | about 17 min on 8 cores (16 min 45 s and 120 CPU minutes in the last clean-clone CI run) |
| `make crossings` | The short benches at the ten crossings of the ranges that are not CI corners, outside CI | about 25 min on 8 cores |
| `make thd-sweep` | THD against output swing at ss and fhl | about 10 min on 8 cores |
| `make wake-mismatch` | Wake at cnt = 0 and 15 with 30 fixed seeds at ss and at sfc | about 30 min on 8 cores |
| `make seq-bench` | Synthesises the sequencer, then runs its bench around the model and its reset test on the RTL and on the netlist, printing `failures` and `unknowns` | seconds |
| `make flow` | Places and routes the sequencer with the stock OpenROAD flow and prints its violations and slacks | about 90 s |
| `make ecg` | Runs the model bench at tt, ss, ff, fhl and sfc, then a 10 s synthetic ECG record through the model at each, and prints its table | about 5 min on 8 cores |
| `make datasheet` | Runs every bench at every corner on the extracted core and on the schematic, rewrites the row tables of the README and the datasheet, and redraws the datasheet's plots from these runs and those of `make ecg` and `make thd-sweep` | about 50 min on 8 cores |
| `make plot` | Redraws `doc/raife_core.png` from the drawn core | seconds |

`.ci/run` installs the Python packages, checks the tools, and runs `make test` with an empty HOME.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at every corner, checks the drawn core's DRC, LVS and extraction, and judges each figure against the locked rows. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends in SIGNOFF OPEN. |
| ngspice 45 | Every simulation, through `signoff` |
| KLayout's Python module | The drawing script and its picture |
| Magic and Netgen | DRC, extraction and LVS of the drawn core, through `signoff` |
| Yosys with read_slang | Synthesis of the sequencer to sky130_fd_sc_hd cells |
| Icarus Verilog 13 | The real-number model, the sequencer bench and the reset test |
| OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` | Place and route of the sequencer |
| sky130A under `$PDK_ROOT` | Device models, standard cells and rule decks |
| Python 3 with NumPy and pytest | Measurement scripts, netlist generators and their tests |
| Matplotlib | The datasheet's plots, outside CI |

## Files

| Path | Contents |
|---|---|
| `spice/` | One block a file: `raife_ota`, `raife_bias`, `raife_cmfb`, `raife_core`, `raife_input` (typed out by `scripts/gen_raife_input.py`), and the top level `raife_afe` |
| `scripts/draw_raife_core.py` | Draws the core into `build/raife_core.gds` (`make layout`); `scripts/plot_raife_core.py` writes its picture |
| `rtl/raife_seq.sv` | Wake sequencer. `make seq` synthesises it and writes `build/raife_seq.spice` |
| `benches/` | One ngspice deck a bench, the shared sources in `fixture.spice`, the ac bench's V_DS,sat probes in `ac_probes.spice`, the wake, THD and start-up measurement scripts, `seq.py`, which runs the sequencer's testbenches, and `model.py`, the model bench with its block decks `model_ac.sp` and `model_tran.sp` |
| `tb/` | The sequencer's testbench around the model and its reset test |
| `model/` | The real-number model of the amplifier (`raife_amp.sv`), the front end around the RTL sequencer (`raife_afe_model.sv`), and its wake and long-record testbenches |
| `signoff/` | `raife.toml` (the front end), its locked `raife.limits.toml`, `raife_core.toml` (the drawn core), `pending`, and the configurations of the runs outside CI in `crossings/` |
| `tests/` | Tests of the measurement scripts, generators and drawing, tests that run each deck's `.control` section on a small stand-in circuit with a known answer, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the record of the runs outside CI, and short notes on each design failure met so far |

## Wake sequence

With en low the sequencer holds bias_en low and amp_rst and cm_rst high. The power-down clamps hold outp and outn at vcm, the reset switches tie xp and xn to the outputs, and the CM sense bridges tie cms to them as well, so every high-impedance node starts from vcm. After en passes the two-flop synchroniser, bias_en rises and the sequencer waits a fixed 40 cycles plus cnt + 1 cycles before it drops amp_rst and raises ready. The bridges open 8 cycles before amp_rst falls, so that while the OTA's offset settles onto Cin the two outputs are not joined and each side is a follower with the OTA's full gain.

| Event | Cycles after bias_en rises | Time after en at cnt = 0 | at cnt = 15 |
|---|---|---|---|
| cm_rst falls | 33 + cnt | 35.7 us | 50.7 us |
| amp_rst falls, ready rises | 41 + cnt | 43.7 us | 58.7 us |

At 1 MHz the output common mode is back inside its 10 mV band 15.5 to 17.2 us after bias_en rises, 15.8 to 17.5 cycles before cm_rst falls at cnt = 0, and the differential output stays inside its band through the amp_rst release, at every corner. The release itself pulls the common mode down by 9 to 19 mV for about a nanosecond (see the note on the spike at the amp_rst release), so `wake_us` ends 1 to 2 ns after amp_rst falls.

### Wake bench

`benches/wake.sp` ramps the supplies and vcm from zero with en low, raises en at 10.3 us and records 250 us, and `benches/wake.py` reads the record. The two errors are the differential output (outp - outn) and the output common mode (0.5 (outp + outn) - vcm), each judged against a band of 10 mV.

| Figure | From | To |
|---|---|---|
| `wake_us` | en rising | The later of the amp_rst fall and the last entry of both errors into their bands |
| `release_us` | en rising | amp_rst falling |
| `cm_settle_us` | bias_en rising | The common mode's entry into its band that still holds when cm_rst falls, or its last entry in the record if it is outside then |
| `dm_settle_us` | amp_rst falling | The last entry of the differential output into its band, 0 if it never leaves |
| `cm_margin_cycles` | The entry of `cm_settle_us` | cm_rst falling, in periods of the recorded clk, averaged over its rising edges from bias_en to cm_rst |
| `dm_final_mv`, `cm_final_mv` | | The two errors at the end of the record |

Both errors must be inside their bands at the end of the record, and a missing edge or band entry makes the script fail. The row wake_cm_margin asks for at least 10 cycles at every corner and count, and wake_cm_margin_seeds asks the same of every seed at tt and sfc. `cm_settle_us` and `dm_settle_us` are reported without a limit.

The bench clock is fine only while the sequencer counts. The cycles before en, where every flop is held clear, have plain 5 ns edges. From cycle 9, whose falling edge is the first edge after en, to two cycles past the amp_rst fall, both edges carry breakpoints every 0.25 ns from 1 ns into the edge to its end, because without them ngspice steps through the latching and the sequencer miscounts (see the notes on the slow clock and on the falling clock edge). The clock then stops, and the step limit is 1 us while the analog settles. A wake run takes 64 to 93 s of CPU, against 167 to 292 s with a fine clock over all 100 cycles.

### Sequencer bench and reset test

The logic is checked in Icarus by `benches/seq.py` (bench `seq`, or `make seq-bench`), which prints two figures. Both are 0 on the sources of this commit.

| Figure | Testbench | What is counted |
|---|---|---|
| `failures` | `tb/raife_seq_tb.sv`, the RTL sequencer inside the real-number model of the front end | Failed checks of the wake contract |
| `unknowns` | `tb/raife_seq_reset_tb.sv`, once on the RTL and once on the synthesised netlist | Samples with an output at x or z, from the moment rst_n is asserted |

`tb/raife_seq_tb.sv` runs a 1 MHz clock on the grid of the transistor wake runs, with elp at 1.0 V, eln at 0.7 V and vcm at 0.8 V, and wakes the front end at every count. bias_en must rise on the third rising clock edge after en and rst_n are both high, and cm_rst, amp_rst and ready must follow on the cycles given above, so at cnt = 0 ready rises on the 44th edge, 43.7 us after en. The outputs must be within 10 mV of each other and of vcm when ready rises and for the 400 us after it. The bench also drops en, pulses rst_n and changes cnt in the middle of a count, releases rst_n with en already high, and stops the clock before power-down, which must then be reached and held without a clock edge. When en or rst_n falls, the four outputs must take their power-down levels at once, and outp and outn must sit at vcm one model step later. If the bench stops early or runs past 30 ms of simulated time, the script prints no figure and fails.

The reset test starts with every input unknown, asserts rst_n and then applies 4000 random changes of en, rst_n and cnt from a fixed seed. It samples the outputs 2 ns after every clock edge and input change, because the cells' functional models give each flop a unit delay of 1 ns, and at every output change. The planted fault `cm_release_late` releases cm_rst one cycle late, and the sequencer bench fails it.

The sequencer bench runs the model at its default figures, which are the model bench's figures at tt on the extracted core, rounded.

### Place and route

The sequencer is also placed and routed with the stock OpenROAD flow scripts on sky130hd (`make flow`, bench `flow`, about 90 s on one core). `scripts/flow_seq.sh` runs the flow from synthesis to the finished GDS in `build/flow`, with the settings in `flow/config.mk` and the constraints in `flow/raife_seq.sdc`, and times it at the kit's ss (-40 C, 1.60 V) and ff (100 C, 1.95 V) views with a 5 % derate. The kit has no view above 1.95 V, so the fast corner is 30 mV short of 1.98 V. The script prints the routing, antenna and electrical violations and the worst of setup and hold slack at each corner, which the rows route_violations, slack_slow and slack_fast judge: 0 violations, 0.64 ns at the slow corner and 0.17 ns at the fast one, both on the hold check between the two synchroniser flops. The clock pin asks the SoC for edges of at most 1.2 ns, inside the 1.5 ns of the cells' Liberty data. The transistor benches drive it with 5 ns edges. The flow's own KLayout DRC is not run by the script, and its `make lvs` does not run as installed.

## Real-number model

`model/raife_amp.sv` is a real-number SystemVerilog model of the amplifier, and `model/raife_afe_model.sv` puts it behind the RTL sequencer, so that en, cnt, clk and ready behave as in the transistors. It carries the mid-band gain and its sign, the high-pass corner, the closed-loop pole, the slew limit and output limits, the output common mode's dip and recovery after bias_en and its steps at the cm_rst and amp_rst releases, and an input noise sized from .noise (an estimate, because ngspice's devices are silent in transient). The model bench (`benches/model.py`) takes all of these from block runs of the input network and the core at the corner, on the extracted core, then runs the transistor wake and the model's wake at the same corner and prints `wake_error_pct` (row model_wake, at most 15 %). `make ecg` runs a 10 s synthetic ECG record through the model at each corner. The datasheet has the model's figures, the ECG results and the plots.
