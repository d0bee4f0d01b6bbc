# Measures inside the decks that printed a number on bad input

Running each deck's `.control` lines on stand-in circuits with known answers (tests/test_measures_*.py) showed three measures that printed a figure where they should have printed nothing.

| Deck | Case | Fix |
|---|---|---|
| noise.sp | A pseudo-resistor device missing from the netlist only raised an error inside the loop and counted as zero, and a device with negative noise gave `vn_pseudo_uvrms = NAN` | A missing or non-finite share now voids the figure |
| stb.sp | A loop with its sign reversed gave a phase margin of 231.9 deg, which passes the 60 deg limit | No margin is printed for a loop whose phase at 10 Hz is near 180 deg |
| gmin.sp | A negative v(xp) gave a negative shift, which the max() then ignored | The shift is divided by the magnitude of the first value |

At tt the figures of the three benches did not move (runs of `signoff sim signoff/raife.toml BENCH --corner tt` before and after each edit). One case stays open: a device outside the named pseudo-resistors with negative noise lowers inoise_total without making it NaN, and the extracted core's devices cannot be named in the deck, so the noise bench would still print a figure. It is an expected failure of the tests and is listed in signoff/pending.
