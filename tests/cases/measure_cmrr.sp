* Stand-in for the cmrr bench, known differential and common-mode gains from the electrodes to the outputs

.include tests/cases/standin_op.spice
.param xp_level=0.85 xn_level=0.85
VXP xp 0 {xp_level}
VXN xn 0 {xn_level}

.param differential=100 common=0.01
VSP sp 0 dc 1.0 ac 0.5
VSN sn 0 dc 0.7 ac 0.5 180
EDM outp cm_part sp sn {differential}
ECM cm_part 0 common 0 {common}
RCOMMONP sp common 1k
RCOMMONN sn common 1k
VOUTN outn 0 0
