# Sequencer miscounts in ngspice with a slow clock edge

The first tt transient of the sequencer netlist released amp_rst after 15 cycles instead of 17 at cnt = 0. The counter skipped states, and with `method=gear` the flops even toggled on the falling clock edge. The clock had 5 ns edges through 1 kohm, as it will in the top-level bench.

The logic was not at fault. With a 5 ns ramp there is no breakpoint near the moment the flops switch, so ngspice's default step control takes steps of about 1 ns straight through the latch transitions, and a latch solved in one long implicit step can settle in the wrong state. Runs with a 20 ps to 50 ps step limit count correctly, both for a single toggle flop fed by the same slow clock and for the whole sequencer.

We now describe the clock in the bench as a PWL with a vertex every 0.25 ns along each 5 ns ramp. The waveform is the same, but every vertex is a breakpoint, so ngspice takes short steps while the flops switch. This gives the same counts and clock-to-output delay as the 50 ps reference at about the cost of the plain PULSE. Any bench that drives kit flops with slow edges needs the same care.

We also put one `sky130_fd_sc_hd__clkbuf_2` on clk in synthesis, because the Liberty data of the flops stop at 1.5 ns of clock transition.
