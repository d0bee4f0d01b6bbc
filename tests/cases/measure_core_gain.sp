* Stand-in for the core gain bench, an ideal differential gain of known size from xp, xn to outp, outn

.include tests/cases/standin_op.spice
.param xp_level=0.85 xn_level=0.85 drive=0.5 open_loop=1e4
VDP xp 0 dc {xp_level} ac {drive}
VDN xn 0 dc {xn_level} ac {drive} 180
EOUTP outp 0 xp xn {-open_loop / 2}
EOUTN outn 0 xp xn {open_loop / 2}
