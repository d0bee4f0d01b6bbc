# Run-state operating point through the pseudo-resistors

The ac deck at ss, 0 C, 1.62 V stopped with "gmin stepping failed", then "source stepping failed", and the transient fallback returned NaN on every node. At tt the same deck converged, and adding `gshunt=1e-16` made ss converge once and tt fail.

In the run state the reset switches are open and xp, xn, cms and every node inside the four pseudo-resistor stacks reach the rest of the circuit only through the stack elements. At ss, 0 C one element is near 1e16 ohm and its junctions leak less than the 1e-18 S of gmin. These nodes then have a conductance fifteen orders below the OTA's, Newton's corrections on them are noise, and no option that only shifts the stepping (itl1, gminsteps, pivtol, KLU, nodesets) made the op converge at every corner.

The op-based decks now include `benches/dc_holds.spice`, which the input network's generator writes. It puts a 1e24 H inductor from each stack node, and from xp, xn and cms, to the output that the reset switch ties it to. That is the state that reset leaves. At 1 uHz each inductor is over 6e18 ohm, so the ac, noise and stb analyses never see it. The same file sets `vntol=1e-3`, because the near-floating n-well nodes still keep Newton from meeting a 1 uV step. With both, ac, noise, stb and gmin converge at tt, ss and ff, and the tt op lands within 2 uV of the one that converged without vntol.

The holds reach inner nodes of the input network by name (`xin.rfp_w0`), so the decks must keep the instance name XIN.

Figures here are from schematic runs of the named bench and corner, with `signoff sim` or plain ngspice on the same decks.
