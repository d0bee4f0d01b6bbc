# Count flops flipped on a coarse falling clock edge

To make the wake bench faster, the falling clock edges were first given breakpoints at their two ends only, on the grounds that a rising-edge flop does not change state when the clock falls. At tt, ss, ff and fhl the sequencer still counted correctly at cnt = 0 and 15, but at sfc with cnt = 15 cm_rst and amp_rst never fell. Reading the counter before every rising edge showed it going from 50 to 62 across the falling edge at 18.5 us, with count2 and count3 both set. From there it counted down normally, but the clock stopped 2 cycles after the expected release, before the count reached cm_rst's value.

When the clock falls, the slave latch of each flop closes on the value it holds. ngspice took one step of 2.3 ns from 2.7 ns into the edge to its end, in which the buffered clock inside the sequencer fell from 1.62 V to 0.03 V, and two of the latches came out of it set, as in the note on the slow clock for rising edges. The same deck counted correctly with a 0.1 us step limit, and also without ngspice's hsa compatibility mode, so the failure hangs on small changes in the step sequence and cannot be trusted to show up in a given run.

The falling edges of the fine cycles have their breakpoints again, and only the cycles before en, where every flop is held clear, have plain edges. The first cut of that rule still failed in one of the 10 mismatch seeds at sfc (seed 8). Cycle 9 was plain because its rising edge comes before en, but en rises at 10.3 us and releases the clear 0.2 us before that cycle's falling edge. On that edge cm_rst and amp_rst both fell and the synchroniser passed en one cycle early, so bias_en rose at 11.0 us and the amplifier was never held in reset. Its outputs ended 40.6 mV apart. The fine cycles now start with cycle 9, and a test of the fixture checks that no plain edge comes after 10.3 us. With that clock the sequencer counts correctly at every corner, at both counts and in every seed at tt and sfc.

Figures here are from `signoff sim signoff/raife.toml wake --corner sfc --at cnt=15` on the extracted core, and from plain ngspice on the deck it wrote, with `ngbehavior=hsa` as signoff sets it.
