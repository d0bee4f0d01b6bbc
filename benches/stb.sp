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
VCMR cmr_source 0 0
XCMR cmr_source cm_rst bench_drive
VSP sp 0 1.0
VSN sn 0 0.7
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdda 0 raife_input
XCORE xpc xnc outp outn cmsc vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* run-state op with the stacks held as reset leaves them
.include benches/dc_holds.spice

* loop breaks: DC through the inductors, AC injected on the core side
LXP xp xpc 1e9
LXN xn xnc 1e9
LCM cms cmsc 1e9
CXP xpc injp 1
CXN xnc injn 1
CCM cmsc injc 1
VINJP injp 0 dc 0 ac 0.5
VINJN injn 0 dc 0 ac 0.5 180
VINJC injc 0 dc 0 ac 0

* Gmin and source stepping both failed at ss, 0 C, 1.98 V from zero. Newton starts from the
* intended op instead.
.nodeset v(xp)=0.8 v(xn)=0.8 v(outp)=0.8 v(outn)=0.8 v(cms)=0.8 v(xpc)=0.8 v(xnc)=0.8 v(cmsc)=0.8

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
* KLU, because Sparse 1.3 gave a wrong loop gain above 10 kHz once the switch wells joined vcm
option klu
op
let ctl_err_mv = 1000 * max(max(abs(v(bias_en) - v(vdda)), abs(v(amp_rst))), abs(v(cm_rst)))
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "ctl_err_mv = $&ctl_err_mv"
echo "xp_err_mv = $&xp_err_mv"

* differential loop
ac dec 20 10 1g
let loop_dm = -(v(xp) - v(xn)) / (v(xpc) - v(xnc))
let mag_dm = db(loop_dm)
let phase_dm = 180 / pi * cph(loop_dm)
meas ac ugf_dm_hz when mag_dm=0 fall=1
meas ac phase_dm_deg find phase_dm at=ugf_dm_hz
let pm_dm_deg = 180 + phase_dm_deg
echo "ugf_dm_hz = $&ugf_dm_hz"
* A loop whose phase starts near 180 degrees has positive feedback, so no margin is printed for it.
if abs(phase_dm[0]) lt 90
  echo "pm_dm_deg = $&pm_dm_deg"
end

* common-mode loop
alter vinjp acmag=0
alter vinjn acmag=0
alter vinjc acmag=1
ac dec 20 10 1g
let loop_cm = -v(cms) / v(cmsc)
let mag_cm = db(loop_cm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac ugf_cm_hz when mag_cm=0 fall=1
meas ac phase_cm_deg find phase_cm at=ugf_cm_hz
let pm_cm_deg = 180 + phase_cm_deg
echo "ugf_cm_hz = $&ugf_cm_hz"
if abs(phase_cm[0]) lt 90
  echo "pm_cm_deg = $&pm_cm_deg"
end
.endc

.end
