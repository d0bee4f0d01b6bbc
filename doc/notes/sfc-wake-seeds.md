# Wake seeds at sfc

Once the wake seed rows ran at sfc (sf, 1.62 V, 0 C) as well as at tt, two of the ten fixed seeds showed faults that the typical corner had never shown. Both come out the same with the old wake bench (a fine clock over all 100 cycles and a 0.1 us step limit), so they belong to the circuit and not to the bench.

Seed 8 ends the wake with the output common mode 12.1 mV below vcm at both counts, outside its 10 mV band. The CM never enters the band after bias_en rises. It is -13.7 mV at 30 us and -12.2 mV when cm_rst falls, and neither release moves it by more than 0.2 mV. The script therefore prints no figure for that seed, and the rows wake_seeds, wake_seeds_dm, wake_seeds_cm and wake_cm_margin_seeds fail. At sfc the nominal wake already ends 7.9 mV below vcm, against -0.2 mV at tt and -1.9 mV at ss, and the other nine seeds end between -2.2 and -9.7 mV. Seed 7 comes closest to both limits, at -9.7 mV and a margin of 11.4 cycles before cm_rst. The cause has not been traced. The place to start is the CM loop's settled value at slow NMOS and fast PMOS in the cold, which no row at the other corners showed.

In seed 9, bias_en rises at 11.0 us, one cycle after en reaches the first synchroniser flop, falls again at 12.0 us and rises for good at 13.0 us as it should. cm_rst and amp_rst fall on time, and the wake figures of that seed are within the range of the others. The bias is switched on for one cycle, off for one and then on. This too has not been traced. `cm_settle_us` counts from the first rise of bias_en, so it reads 2 us long in that seed.

| Seeds at sfc, cnt = 0 | Range |
|---|---|
| `dm_final_mv` | -1.08 to 2.29 (seed 8 included) |
| `cm_final_mv` | -9.74 to -2.16, and -12.08 in seed 8 |
| `cm_margin_cycles` | 11.4 to 20.5, none in seed 8 |

Figures here are from `signoff sim signoff/raife.toml wake --corner tt,sfc --samples 10` on the extracted core, and from plain ngspice on the decks it wrote for seeds 8 and 9, run once more with the old clock and step limit.
