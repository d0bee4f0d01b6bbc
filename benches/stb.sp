* Raife loop stability, DM loop broken at xp and xn, CM loop at cms
.include benches/fixture.spice

VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
XIREF iref vbench 0 bench_iref
XVCM vcm 0 bench_vcm
VBE be_source 0 {vdd}
XBE be_source bias_en bench_drive
VRST rst_source 0 0
XRST rst_source amp_rst bench_drive
VSP sp 0 1.0
VSN sn 0 0.7
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xpn xnn outp outn cmsn amp_rst bias_en vcm vdda 0 raife_input
XCORE xpc xnc outp outn cmsc vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* The run-state op through the pseudo-resistors (up to 1e16 ohm at ss) is not defined in ngspice,
* whose Newton and gmin stepping fail or stop anywhere within abstol. These inductors hold the
* DC state that reset leaves, xp at outn and cms at the outputs, and are open at every
* frequency analysed.
LHP xpn outn 1e24
LHN xnn outp 1e24
LHC cmsn outp 1e24

* loop breaks: DC through the inductors, AC injected on the core side
LXP xpn xpc 1e9
LXN xnn xnc 1e9
LCM cmsn cmsc 1e9
CXP xpc injp 1
CXN xnc injn 1
CCM cmsc injc 1
VINJP injp 0 dc 0 ac 0.5
VINJN injn 0 dc 0 ac 0.5 180
VINJC injc 0 dc 0 ac 0

.control
* The stack nodes sit behind 1e16 ohm and more at ss, where the op does not converge at any
* smaller shunt. The 1e16 ohm from every node to ground moves no figure but the high-pass
* corner, which it raises.
option gshunt=1e-16
op

* differential loop
ac dec 20 10 1g
let loop_dm = -(v(xpn) - v(xnn)) / (v(xpc) - v(xnc))
let mag_dm = db(loop_dm)
let phase_dm = 180 / pi * cph(loop_dm)
meas ac ugf_dm_hz when mag_dm=0 fall=1
meas ac phase_dm_deg find phase_dm at=ugf_dm_hz
let pm_dm_deg = 180 + phase_dm_deg
echo "ugf_dm_hz = $&ugf_dm_hz"
echo "pm_dm_deg = $&pm_dm_deg"

* common-mode loop
alter vinjp acmag=0
alter vinjn acmag=0
alter vinjc acmag=1
ac dec 20 10 1g
let loop_cm = -v(cmsn) / v(cmsc)
let mag_cm = db(loop_cm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac ugf_cm_hz when mag_cm=0 fall=1
meas ac phase_cm_deg find phase_cm at=ugf_cm_hz
let pm_cm_deg = 180 + phase_cm_deg
echo "ugf_cm_hz = $&ugf_cm_hz"
echo "pm_cm_deg = $&pm_cm_deg"
.endc

.end
