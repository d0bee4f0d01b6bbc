# Input network switches and leakage

## Transmission gates at ss, 0 C

A standard-threshold transmission gate passing 0.85 V from a 1.62 V supply reads about 0.8 Mohm at ss, 0 C (w = 0.42 um), because both devices lose their overdrive to body effect. The reset path measured 1.65 Mohm, which gives 33 us with Cin. The clamps are now lvt transmission gates. The reset and bridge switches are single lvt pfets with their n-well on vcm, which leak far less into xp and cms (see the note on switch junction leakage).

## Tee switches removed

A first version used tee switches on xp and cms, with the device on the high-impedance node in its own p-well over deep n-well and the tee node parked at vcm. The aim was to keep the switch junctions near 0 V. In ngspice the kit's p-well diode model drew 2.8 uA from vcm through the tee node with no matching current in vdda, and the whole front end would not reach an operating point with the tees in place. Plain lvt transmission gates took their place, and later single pfets with their n-well on vcm, which reach the same aim without a separate well.

## Charge injection onto cms

A 10 Mohm bridge built from six 0.42/16 um nfets released enough channel charge to move cms by 110 mV at ff when amp_rst fell, and cms carries only the two sense units. The bridge is now a single minimum lvt pfet.

Figures here are from schematic runs of the named bench and corner, with `signoff sim` or plain ngspice on the same decks.

The single switches were later replaced by tees, because at ff, 70 C and 1.62 V they conducted from a high output into xp, xn and cms (see the note on tee switches).
