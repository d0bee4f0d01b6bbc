* Stand-in for the ac bench, with op levels, hold currents, stacks of known resistance, probe bias and a high-pass of known corner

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

* feedback and sense stacks, named as in the input network
* Each element is a BSIM3 device with its channel off and no current, so that it conducts through
* its drain junction alone, is/vt plus gmin. With js at 1 A/m2 the drain area in m2 is is in A.
* Raising gate_level turns the channels on.
.model standin_element nmos level=8 version=3.3.0 vth0=0.5 kf=0 cj=0 cjsw=0 cjswg=0 js=1 jsw=0 tnom=27
.subckt element d s gate saturation=26n
msky130_fd_pr__pfet_01v8 d gate s s standin_element w=10u l=0.15u ad={saturation} pd=10u ps=10u nrd=0 nrs=0
.ends element
.param rfp_saturation=26n rfn_saturation=26n rsp_saturation=26n rsn_saturation=26n
.subckt stacks gate
xrfp_0a 0 rfp_n1 gate element saturation={rfp_saturation}
xrfp_0b rfp_n1 rfp_n2 gate element saturation={rfp_saturation}
xrfp_1a rfp_n2 rfp_n3 gate element saturation={rfp_saturation}
xrfp_1b rfp_n3 rfp_n4 gate element saturation={rfp_saturation}
xrfp_2a rfp_n4 rfp_n5 gate element saturation={rfp_saturation}
xrfp_2b rfp_n5 rfp_n6 gate element saturation={rfp_saturation}
xrfp_3a rfp_n6 rfp_n7 gate element saturation={rfp_saturation}
xrfp_3b rfp_n7 0 gate element saturation={rfp_saturation}
xrfn_0a 0 rfn_n1 gate element saturation={rfn_saturation}
xrfn_0b rfn_n1 rfn_n2 gate element saturation={rfn_saturation}
xrfn_1a rfn_n2 rfn_n3 gate element saturation={rfn_saturation}
xrfn_1b rfn_n3 rfn_n4 gate element saturation={rfn_saturation}
xrfn_2a rfn_n4 rfn_n5 gate element saturation={rfn_saturation}
xrfn_2b rfn_n5 rfn_n6 gate element saturation={rfn_saturation}
xrfn_3a rfn_n6 rfn_n7 gate element saturation={rfn_saturation}
xrfn_3b rfn_n7 0 gate element saturation={rfn_saturation}
xrsp_0a 0 rsp_n1 gate element saturation={rsp_saturation}
xrsp_0b rsp_n1 rsp_n2 gate element saturation={rsp_saturation}
xrsp_1a rsp_n2 rsp_n3 gate element saturation={rsp_saturation}
xrsp_1b rsp_n3 rsp_n4 gate element saturation={rsp_saturation}
xrsp_2a rsp_n4 rsp_n5 gate element saturation={rsp_saturation}
xrsp_2b rsp_n5 rsp_n6 gate element saturation={rsp_saturation}
xrsp_3a rsp_n6 rsp_n7 gate element saturation={rsp_saturation}
xrsp_3b rsp_n7 0 gate element saturation={rsp_saturation}
xrsn_0a 0 rsn_n1 gate element saturation={rsn_saturation}
xrsn_0b rsn_n1 rsn_n2 gate element saturation={rsn_saturation}
xrsn_1a rsn_n2 rsn_n3 gate element saturation={rsn_saturation}
xrsn_1b rsn_n3 rsn_n4 gate element saturation={rsn_saturation}
xrsn_2a rsn_n4 rsn_n5 gate element saturation={rsn_saturation}
xrsn_2b rsn_n5 rsn_n6 gate element saturation={rsn_saturation}
xrsn_3a rsn_n6 rsn_n7 gate element saturation={rsn_saturation}
xrsn_3b rsn_n7 0 gate element saturation={rsn_saturation}
.ends stacks
.param gate_level=-5
VGATE gate 0 {gate_level}
XIN gate stacks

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
