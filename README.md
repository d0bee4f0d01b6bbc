# Raife

Raife is a duty-cycled ECG front end for a wearable patch SoC, built on SKY130 at 1.8 V. A capacitively coupled, fully differential amplifier gives 40 dB of gain from the electrodes to the ADC driver, and a small SystemVerilog sequencer wakes it from power-down to a settled output in well under 100 us. The OTA is a PMOS-input folded cascode whose NMOS cascodes are biased by a wide-swing generator, so that the folding nodes keep at least 50 mV above saturation at ss, 0 C, 1.62 V without giving up a threshold of output swing.

```
            +--------------------------------+
 elp ------>| raife_input                    |--- xp, xn ---->+----------------------+
 eln ------>| Cin 100 units, Cf 1 unit,      |<-- outp, outn -| raife_core           |---> outp, outn
            | pseudo-resistor stacks,        |--- cms ------->| folded-cascode OTA,  |     0.5 pF each
            | CM sense units, reset switches,|                | wide-swing bias,     |
            | power-down clamps              |                | CMFB amplifier       |<--- vcm, iref
            +--------------------------------+                +----------------------+
                      ^ amp_rst                                         ^ bias_en
               +------+-------------------------------------------------+
               | raife_seq (SystemVerilog, sky130_fd_sc_hd cells)        |---> ready
               +---------------------------------------------------------+
                 ^ clk (1 MHz), rst_n, en, cnt[3:0]
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff sim signoff/raife.toml BENCH --corner CORNER` on the sources of this commit. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C). The whole CI run (`make test`) repeats the same runs with the same seeds.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| gain | ac.gain_db | 39 to 41 dB | 39.90 | 39.91 | 39.88 |
| hp_corner | ac.hp_hz | reported | 1.6e-3 | 2.8e-5 | 0.19 |
| noise | noise.vn_uvrms | at most 6 uVrms (stretch 4) | 4.72 | 4.79 | 4.79 |
| swing | thd.swing_vpp | at least 1.4 Vpp | 1.422 | 1.424 | 1.416 |
| thd | thd.thd_pct | at most 1 % | 0.034 | 0.032 | 0.083 |
| pm_dm | stb.pm_dm_deg | at least 60 deg | 90.5 | 90.4 | 90.6 |
| pm_cm | stb.pm_cm_deg | at least 55 deg | 84.5 | 84.7 | 84.6 |
| cmrr | cmrr.cmrr_db, worst of 30 seeds | at least 55 dB | 78.8 | | |
| wake, cnt = 0 | wake.wake_us | at most 100 us | 43.7 | 43.7 | 43.7 |
| wake, cnt = 15 | wake.wake_us | at most 100 us | 58.7 | 58.7 | 58.7 |
| power | power.power_uw | at most 50 uW | 35.0 | | |
| pd_analog | pd.ipd_analog_na | at most 200 nA | 0.0086 | 0.0040 | 0.050 |
| pd_logic | pd.ipd_logic_na | reported | 0.14 | 0.037 | 1.96 |
| function_tt, function | top.gain_db | 39 to 41 dB | 39.90 | 39.91 | 39.87 |

The wide-swing bias leaves the folding sinks 123 mV above V_DS,sat at ss, 0 C, 1.62 V (`fold_margin_mv` from the op of `signoff sim signoff/raife.toml ac --corner ss`), against the 50 mV that the specification asks for. It is 102 mV at tt and 76 mV at ff.

The rows of the model, the sequencer's own bench and reset test and its OpenROAD flow are not built yet. They, the drawn core and every other open item are listed in `signoff/pending` with their reasons, and CI prints that list.

## Running it

Two commands do everything on a machine with the tools listed below.

| Command | What it does | Time |
|---|---|---|
| `make demo` | Builds the sequencer netlist, then wakes the whole front end at tt (cnt = 0) and amplifies a 2 mV, 200 Hz tone, printing `wake_us` and `gain_db` | about 8 min |
| `make test` | Runs the tests of the measurement scripts and generated files, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` | about 6 min on 8 cores (40 to 42 CPU minutes) |

`.ci/run` installs the Python packages, checks the tools, and runs `make test` with an empty HOME.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at every corner and judges each figure against the locked rows. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends in SIGNOFF OPEN. |
| ngspice 45 | Every simulation, through `signoff` |
| Yosys with read_slang | Synthesis of the sequencer to sky130_fd_sc_hd cells |
| sky130A under `$PDK_ROOT` | Device models and standard cells |
| Python 3 with NumPy and pytest | Measurement scripts, netlist generators and their tests |

## Files

| Path | Contents |
|---|---|
| `spice/` | One block a file: `raife_ota`, `raife_bias`, `raife_cmfb`, `raife_core`, `raife_input` (typed out by `scripts/gen_raife_input.py`), and the top level `raife_afe` |
| `rtl/raife_seq.sv` | Wake sequencer. `make seq` synthesises it and writes `build/raife_seq.spice` |
| `benches/` | One ngspice deck a bench, the shared sources in `fixture.spice`, and the wake and THD measurement scripts |
| `signoff/` | `raife.toml`, the locked `raife.limits.toml`, and `pending` |
| `tests/` | Tests of the measurement scripts and generators, with their inputs in `tests/cases/` |
| `doc/` | The design review table and short notes on each design failure met so far |

## Wake sequence

With en low the sequencer holds bias_en low and amp_rst high. The power-down clamps hold outp and outn at vcm, the reset switches tie xp and xn to the outputs, and the bridges tie cms to them as well, so every high-impedance node starts from vcm. After en passes the two-flop synchroniser, bias_en rises and the sequencer waits a fixed 40 cycles for the bias and the output common mode to settle, then cnt + 1 more cycles, before it drops amp_rst and raises ready. At 1 MHz, amp_rst falls 43.7 us after en at cnt = 0 and 58.7 us after it at cnt = 15, and the outputs are already inside their 10 mV bands at that moment at every corner.
