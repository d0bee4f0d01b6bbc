# Sequencer miscounts in ngspice with a slow clock edge

The first tt transient of the sequencer netlist released amp_rst after 15 cycles instead of 17 at cnt = 0. The counter skipped states, and with `method=gear` the flops even toggled on the falling clock edge. The clock had 5 ns edges through 1 kohm, as it will in the top-level bench.

The logic was not at fault. With a 5 ns ramp there is no breakpoint near the moment the flops switch, so ngspice's default step control takes steps of about 1 ns straight through the latch transitions, and a latch solved in one long implicit step can settle in the wrong state. Runs with a 20 ps to 50 ps step limit count correctly, both for a single toggle flop fed by the same slow clock and for the whole sequencer.

We first described the clock as a PWL with a vertex every 0.25 ns along each 5 ns ramp, repeated every period. Every vertex is a breakpoint, so ngspice takes short steps while the flops switch, and the counts matched the 50 ps reference. The repeated PWL, though, kept its breakpoints after the clock was gated off (see the note on clock breakpoints). The bench clock is now the sum of 20 PULSE sources in series, each a 0.25 ns step staggered by 0.25 ns and limited to 100 pulses. It has the same waveform and breakpoints and stops cleanly. A plain 5 ns PULSE still miscounts at ss and ff (amp_rst fell 41 cycles early at ss, cnt = 0), and so does tightening `trtol` to 1 or `reltol` to 1e-4. Any bench that drives kit flops with slow edges needs the same care. The breakpoints have since been kept only where the sequencer can change state (see the note on wake bench time).

We also put one `sky130_fd_sc_hd__clkbuf_2` on clk in synthesis, because the Liberty data of the flops stop at 1.5 ns of clock transition.

Figures here are from schematic runs of the named bench and corner, with `signoff sim` or plain ngspice on the same decks.
