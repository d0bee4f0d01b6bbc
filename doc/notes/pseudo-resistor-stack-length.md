# Pseudo-resistor stacks too short at ff

With three back-to-back pfet pairs a side, the ac bench at ff, 70 C read a high-pass corner of 0.25 Hz, which puts each stack at 3.1e12 ohm. That is under the 4e12 ohm that keeps the stack noise within its budget at the hot corner. The junction areas, which are given on every element, set the resistance there.

The stacks now have four pairs. The corner at ff is 0.19 Hz (4.2e12 ohm). The noise bench gives the stacks 0.0011 uVrms at ff, because the kit's pfet model makes almost no channel noise at zero V_DS. A plain 4.2e12 ohm resistor at 70 C would give about 0.24 uVrms for both sides, by hand, which would still leave the total under 4.8 uVrms. At ss, 0 C the same stacks reach about 3e16 ohm and the corner falls to 3e-5 Hz, which no row binds.

Figures here are from schematic runs of the named bench and corner, with `signoff sim` or plain ngspice on the same decks.
