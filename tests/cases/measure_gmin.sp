* Stand-in for the gmin bench, where gmin across two diodes moves v(xp) and a high-pass corner by known amounts

.options gmin=1e-19
.model gmin_only d is=1e-40

* v(xp) is the current over the resistor's conductance and gmin
.param xp_current=1e-17 xp_res=1e17
IXP 0 xp {xp_current}
RXP xp 0 {xp_res}
DXP 0 xp gmin_only

* the corner is the conductance and gmin over 2 pi times the capacitance
.param gain=100 corner_res=1e17 corner_cap=1f
VDRIVE drive 0 dc 0 ac 1
CHP drive corner {corner_cap}
RHP corner 0 {corner_res}
DHP 0 corner gmin_only
EOUTP outp 0 corner 0 {gain / 2}
EOUTN outn 0 corner 0 {-gain / 2}
