* Stand-in for the stb bench, a differential and a common-mode loop, each of two poles and known gain

.include tests/cases/standin_op.spice
.param xp_level=0.85 xn_level=0.85 two_pi=6.283185307179586

* injections straight into the broken loops
VINJP xpc 0 dc 0 ac 0.5
VINJN xnc 0 dc 0 ac 0.5 180
VINJC cmsc 0 dc 0 ac 0

* differential loop, xp - xn = -L (xpc - xnc)
.param dm_loop=1000 dm_pole1=100 dm_pole2=100k
EDM1 dm1 0 xpc xnc {dm_loop}
RDM1 dm1 dm2 1
CDM1 dm2 0 {1 / (two_pi * dm_pole1)}
EDM2 dm3 0 dm2 0 1
RDM2 dm3 dm4 1
CDM2 dm4 0 {1 / (two_pi * dm_pole2)}
VXPB xp_bias 0 {xp_level}
EXP xp xp_bias dm4 0 -0.5
VXNB xn_bias 0 {xn_level}
EXN xn xn_bias dm4 0 0.5

* common-mode loop, cms = -L cmsc
.param cm_loop=300 cm_pole1=1k cm_pole2=1meg
ECM1 cm1 0 cmsc 0 {-cm_loop}
RCM1 cm1 cm2 1
CCM1 cm2 0 {1 / (two_pi * cm_pole1)}
ECM2 cm3 0 cm2 0 1
RCM2 cm3 cm4 1
CCM2 cm4 0 {1 / (two_pi * cm_pole2)}
ECMS cms 0 cm4 0 1
