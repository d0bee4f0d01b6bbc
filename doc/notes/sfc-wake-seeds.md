# Wake seeds at sfc

Once the wake seed rows ran at sfc (sf, 1.62 V, 0 C) as well as at tt, two of the ten fixed seeds showed faults that the typical corner had never shown. Both came out the same with the old wake bench (a fine clock over all 100 cycles and a 0.1 us step limit), so they belong to the circuit and not to the bench.

With the output common mode at 0.85 V, seed 8 ended the wake with the output CM 12.1 mV below vcm at both counts, outside its 10 mV band. The CM never entered the band after bias_en rose, so the script printed no figure for that seed and the seed rows failed at sfc. The nominal wake there already ended 7.9 mV below vcm, and the other nine seeds between -2.2 and -9.7 mV. The cause was the tail running short at that corner, with 29 mV left above saturation, and the 0.8 V common mode mended it (note on the input headroom at sf, 0 C). On those sources the ten seeds end with the CM between -6.33 and +4.80 mV at sfc and between -4.33 and +7.31 mV at tt, and the CM enters its band at least 16.4 cycles before cm_rst falls. The 5 mV row that asks for more DC gain in the CM loop is still missed (note on DC gain in the CM loop).

In seed 9, bias_en rises at 11.0 us, one cycle after en reaches the first synchroniser flop, falls again at 12.0 us and rises for good at 13.0 us as it should. It does so on both sets of sources. cm_rst and amp_rst fall on time, and the wake figures of that seed are within the range of the others. The bias is switched on for one cycle, off for one and then on. bias_en is loaded from en_sync1, so a runt on en_sync1 at the first edge would explain it, and the benches' 5 ns clock edges, well beyond the 1.2 ns edges for which the sequencer is timed, would allow such a race between the synchroniser flops. In `make wake-mismatch` the same race went one step further: in seed 26 at sfc with cnt = 0, bias_en rose on the second edge and held, so cm_rst and amp_rst fell one cycle early and the wake read 42.70 us. This has not been traced, and it stands in signoff/pending. `cm_settle_us` counts from the first rise of bias_en, so it reads 2 us long in that seed.

| Seeds at sfc, cnt = 0 | 0.85 V common mode | 0.8 V common mode |
|---|---|---|
| `dm_final_mv` | -1.08 to 2.29 | -1.06 to 2.30 |
| `cm_final_mv` | -9.74 to -2.16, and -12.08 in seed 8 | -6.33 to 4.80 |
| `cm_margin_cycles` | 11.4 to 20.5, none in seed 8 | 17.7 to 22.0 |

Figures here are from `signoff sim signoff/raife.toml wake --corner tt,sfc --samples 10` on the extracted core, on the sources before and after the change of common mode, and from plain ngspice on the decks it wrote for seeds 8 and 9, run once more with the old clock and step limit.
