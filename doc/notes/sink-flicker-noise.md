# Folding-sink flicker noise

The first closed-loop .noise gave 9.0 uVrms from 1 to 500 Hz at every corner, against the specification's 6 uVrms. Lengthening the folding sinks from L 8 to L 16 alone brought it to 5.3 uVrms, so the NMOS sinks dominated. Their gm is close to the input pair's and the kit's NMOS flicker coefficient is much larger than the PMOS one.

The sink units are now W/L 4/20, at the kit's longest modelled length. The noise is 4.7 uVrms at tt, ss and ff in a closed loop with ideal feedback resistors, which leaves no room for the 4 uVrms stretch row.

Figures here are from schematic ngspice runs of the blocks in scratch decks that were not kept, with the closed loop that the text names.
