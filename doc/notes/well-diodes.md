# N-well diodes of the pseudo-resistor pairs

Each pseudo-resistor pair sits in its own n-well tied to the pair's middle node, so the well to substrate diode hangs from a node inside the feedback stack. Any current it leaks comes out of the 4e12 ohm stack, and 0.1 fA would move the stack's middle by 0.4 mV. The reset and bridge switches sit in wells on vcm, which a low-impedance reference drives, so their diodes load only the reference.

The combined models that the sign-off runs read have no n-well to substrate diode, so the diodes are not in the schematic. We took the kit's own model of that junction from its older ngspice library (`sky130_fd_pr__model__parasitic__diode_ps2nw`, with the ff corner's capacitance multipliers) and ran it alone at 0.85 V reverse bias, gmin 1e-19, for a 7.5 um2 well with 11 um of edge (one pair) and for a 50 um2 well with 30 um of edge (a switch well):

| Well | 27 C | 70 C |
|---|---|---|
| 7.5 um2, 11 um | 8.5e-20 A | 1.04e-19 A |
| 50 um2, 30 um | | 1.37e-19 A |

At 0.85 V gmin alone carries 8.5e-20 A, so the diode itself stays below about 5e-20 A, more than three decades under the 0.1 fA at which the stacks' holds are solver noise. The diodes are left out. What was not done: the input network is not drawn, so the wells' real areas are estimates, and the model's js of 4.21e-18 A/m2 is the kit's figure, which no measurement here checks.

The deck, run with `ngspice -b`:

```
* n-well to substrate diode leakage with the kit's ps2nw model
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 8.4794e-01
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 9.3896e-01
.include /opt/pdk/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
.temp 70
.option gmin=1e-19
VW well 0 0.85
D1 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area=7.5e-12 pj=11e-6
.control
op
let ileak = -i(vw)
print ileak
.endc
.end
```
