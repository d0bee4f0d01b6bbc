# Wrong loop gain from ngspice's default solver

After the reset and bridge switches got their n-wells on vcm, the stb bench at tt read a phase margin of 68 degrees instead of 90, and at ss 150 degrees at a 134 kHz crossover. Above 10 kHz the loop gain rose again and its phase wound through several turns. The circuit had not changed in a way that could do this: the same deck with the wells on an ideal 0.85 V source, or with the switches removed, gave the old curve, and so did the changed circuit solved with KLU. Sparse 1.3, ngspice's default solver, picks its pivots for sparsity, and the extra connections to vcm led it to an ordering whose rounding error swamps the 1e-20 S conductances of the stack nodes.

stb now sets `option klu`. It gives 90.4 to 90.6 degrees at every corner, equal to the runs before the change. The other op-based benches keep Sparse, because KLU's op failed silently in one of the 30 cmrr mismatch samples (xp 145 mV off vcm and a differential gain of 0.008), and ngspice notes warn that KLU breaks .noise. stb, ac, noise and cmrr print xp_err_mv, and project rows fail any of them above 50 mV, so a run that lands on a false op cannot pass.

Figures here are from schematic runs of the named bench and corner, with `signoff sim` or plain ngspice on the same decks.
