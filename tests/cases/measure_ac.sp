* Stand-in for the ac bench, with op levels, hold currents, probe bias and a high-pass of known corner

.include tests/cases/standin_op.spice
.param xp_level=0.85 xn_level=0.85
VXP xp 0 {xp_level}
VXN xn 0 {xn_level}

* currents through the holds
.param hold_xp=0 hold_xn=0 hold_cms=0
IHXP 0 hxp {hold_xp}
LH_rfp_xp hxp 0 1
IHXN 0 hxn {hold_xn}
LH_rfn_xn hxn 0 1
IHCMS 0 hcms {hold_cms}
LH_rsp_cms hcms 0 1

* core nodes that the probes copy
.param vbn_level=0.7 fn_level=0.35 fp_level=0.45 vbt_level=1.0 tail_level=1.2
.subckt core_nodes vss
VVBN vbn vss {vbn_level}
VFN fn vss {fn_level}
VFP fp vss {fp_level}
VVBT vbt vss {vbt_level}
VTAIL tail vss {tail_level}
.ends core_nodes
XCORE 0 core_nodes
.include benches/ac_probes.spice

* Level 1 devices in place of the kit's, so that V_DS,sat is exactly V_GS - V_T
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b standin_nfet w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b standin_pfet w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__pfet_01v8
.model standin_nfet nmos level=1 vto=0.5 kp=100u
.model standin_pfet pmos level=1 vto=-0.6 kp=40u

* high-pass behind a known gain
.param gain=100 corner_res=1e17 corner_cap=1f
VDRIVE drive 0 dc 0 ac 1
CHP drive corner {corner_cap}
RHP corner 0 {corner_res}
EOUTP outp 0 corner 0 {gain / 2}
EOUTN outn 0 corner 0 {-gain / 2}
