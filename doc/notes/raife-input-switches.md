# Input network switches and leakage

## Leakage into the top plates

A plain transmission gate from xp to outn as the reset switch cannot hold xp near vcm. With its gates at the rails, the pfet draws about 3 fA of gate current into xp at ss, 0 C, and each junction leaks about 70 fA at ff, 70 C. The pseudo-resistor stack can return only about 0.01 fA at ss, 0 C before its elements saturate, so xp would drift by hundreds of mV. We now use a tee switch. The device on xp (and on cms) is an nfet in its own p-well, tied to the tee node, and the tee is parked at vcm while the switch is open. The junction on xp then sits near 0 V, and the nfet gate at vss draws no measurable current.

## Transmission gates at ss, 0 C

A standard-threshold transmission gate passing 0.85 V from a 1.62 V supply reads about 0.8 Mohm at ss, 0 C (w = 0.42 um), because both devices lose their overdrive to body effect. The reset path measured 1.65 Mohm, which gives 33 us with Cin. The gates are now pfet_01v8_lvt and nfet_01v8_lvt, and the reset path reads 18 kohm at ss, 0 C.

## Charge injection onto cms

A 10 Mohm bridge built from six 0.42/16 um nfets released enough channel charge to move cms by 110 mV at ff when amp_rst fell, and cms carries only the two sense units. The bridge is now one 0.42/4 um device (80 to 320 kohm). The step on cms is still 10 to 24 mV, above the 10 mV output common-mode band, so a slower falling edge on the bridge gate or a compensating device is still needed.

## Kit diode model

The kit's pw2dn parasitic diode drew 2.8 uA from vcm through the tee node in ngspice, with no matching current in vdda. We left the p-well junction out and kept only the deep n-well diode (ps2dn) to the substrate.
