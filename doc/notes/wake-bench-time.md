# Wake bench time

A wake run took about 4 minutes of CPU (226 s at tt, cnt = 0) for 23 000 time points, and CI ran 28 of them. Nearly all of those points were on clock edges. Every 5 ns edge carried 20 breakpoints (see the note on the slow clock) and cost about 100 points, and the clock ran for 100 cycles, 45 of them after the sequencer had finished. Only 1 500 points went to the 150 us after the clock had stopped, at the 0.1 us step limit. The top, thd, power and pd decks drive the same clock and spent their time the same way.

The bench clock is now fine only where the sequencer can change state. While en is low every flop is held clear, so cycles 0 to 8 have plain 5 ns edges. From cycle 9, whose falling edge is the first edge after en, to two cycles after amp_rst falls, both edges keep breakpoints every 0.25 ns, but only from 1 ns into the edge to its end. The sequencer's buffered clock leaves its rail 2.4 ns into an edge at ff (1.98 V, 70 C), and at ss (1.62 V, 0 C) it crosses mid-supply 3.25 ns into a rising edge and 3.8 ns into a falling one, with the count flops switching by 3.7 ns. A first try with breakpoints only from 1 to 4 ns counted correctly everywhere but left too little margin at ss. The clock then stops. pd holds en low, so every cycle of its clock is plain. Once the count is over only the analog settles, so the wake and power decks allow steps of up to 1 us, and every transient deck saves only the vectors it measures.

| Run at tt | Old CPU | New CPU | Old time points | New time points |
|---|---|---|---|---|
| wake, cnt = 0 | 226 s | 64 to 69 s | 23 075 | 9 329 |
| wake, cnt = 15 | 292 s | 87 to 112 s | 23 129 | 12 066 |
| top | 182 s | 74 s | | |
| thd | 197 s | 70 s | 22 760 | 10 648 |
| power | 260 s | 96 s | | |
| pd | 247 s | 33 s | | |

Every wake figure, the count included, stayed the same at tt, ss, ff, fhl and sfc at both counts. bias_en, cm_rst and amp_rst switch within 0.1 ns of the old runs, `wake_us` agrees to 0.1 ns, `cm_settle_us` to 0.05 us and the final errors to 0.001 mV. In the 40 seed runs at tt and sfc every release falls on its cycle. The figures of the other decks moved by less than 0.1 %.

Three things were tried and dropped. Plain falling edges made two count flops flip at sfc, and a plain cycle 9 upset the sequence in one seed (see the note on the falling clock edge). With `option klu` the wake run stopped at 12.0012 us, 1.2 ns into the rising edge of cycle 11, on "Timestep too small" at the iref sense branch, so the transient decks stay on Sparse. A 1 us step limit in the pd deck moved the start of its averaging window, because ngspice's avg measure starts at the first time point at or after `from` and does not interpolate. The stand-in test of the window read 145.28 nA where 145.00 nA is right, so pd keeps the 0.1 us limit. The power window has flat currents, and its figure did not move.

The wake record is written with 15 digits. Steps next to breakpoints can be as short as 1e-14 s, which the 11 digits that signoff sets barely tell apart 60 us into the run, and two points that print alike make the script refuse the record.

Figures here are CPU times of `signoff sim signoff/raife.toml BENCH --corner tt --samples 0` on the extracted core, from `/usr/bin/time`, with up to two other runs beside each one. They vary by about 20 % from run to run on the shared machine, and the time points do not.
