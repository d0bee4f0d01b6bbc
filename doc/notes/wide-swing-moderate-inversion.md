# Wide-swing cascode diode in moderate inversion

The first raife_bias sized the NMOS cascode-gate diode at W/L 0.8 against cascodes at W/L 4, a fifth of the cascode W/L, which by the square law leaves the folding nodes about one overdrive above the sinks' saturation voltage. In the schematic op at ss, 0 C, 1.62 V the folding nodes sat at 0.13 V with the sinks' V_DS,sat at 0.19 V, so the sinks were in triode.

The cause is that the cascodes and the diode run at 1.5 uA in moderate inversion. There a smaller W/L raises V_GS by only n·U_T·ln(ratio), about 60 mV for a ratio of 5, not by a whole overdrive.

The diode is now W/L 0.084 (0.42/5) against W/L 8 cascodes. The op gives a folding-node margin of 103 mV at tt, 127 mV at ss, 0 C and 76 mV at ff, 70 C. With the whole input network in place, the ac bench now prints 102, 123 and 76 mV (`signoff sim`, schematic). A diode with L 6 gave more margin, but the op at ss no longer converged, so L 5 stays.

Figures here are from schematic ngspice runs of the blocks in scratch decks that were not kept, with the closed loop that the text names.
