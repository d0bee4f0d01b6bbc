* Raife closed-loop gain, high-pass corner and operating point
.include benches/fixture.spice

* supplies and references
VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
XIREF iref vbench 0 bench_iref
XVCM vcm 0 bench_vcm

* controls held in the run state
VBE be_source 0 {vdd}
XBE be_source bias_en bench_drive
VRST rst_source 0 0
XRST rst_source amp_rst bench_drive
VCMR cmr_source 0 0
XCMR cmr_source cm_rst bench_drive

* electrodes, 300 mV differential offset, 1 V differential AC
VSP sp 0 dc 1.0 ac 0.5
VSN sn 0 dc 0.7 ac 0.5 180
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdda 0 raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* run-state op with the stacks held as reset leaves them
.include benches/dc_holds.spice

* V_DS,sat probes
.include benches/ac_probes.spice

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
op

* control levels and input bias, read from the op
let ctl_err_mv = 1000 * max(max(abs(v(bias_en) - v(vdda)), abs(v(amp_rst))), abs(v(cm_rst)))
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "v_bias_en = $&v(bias_en)"
echo "v_amp_rst = $&v(amp_rst)"
echo "v_xp = $&v(xp)"
echo "v_xn = $&v(xn)"
echo "ctl_err_mv = $&ctl_err_mv"
echo "xp_err_mv = $&xp_err_mv"

* Leakage into xp, xn and cms flows out through the holds. In a run of seconds it flows
* through the stacks instead and shifts these nodes by the current times the stack resistance.
let hold_xp_fa = 1e15 * max(abs(i(lh_rfp_xp)), abs(i(lh_rfn_xn)))
let hold_cms_fa = 1e15 * abs(i(lh_rsp_cms))
set hold_xp = "$&hold_xp_fa"
set hold_cms = "$&hold_cms_fa"
echo "hold_xp_fa = $&hold_xp_fa"
echo "hold_cms_fa = $&hold_cms_fa"

* folding sinks and tail, margin above saturation
* V_DS,sat comes from bench copies of a sink unit and a tail unit held at the core's own gate
* and drain voltages, because the core's devices are renumbered once it is extracted.
let fold_p = v(xcore.fn) - @m.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let fold_n = v(xcore.fp) - @m.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let fold_margin_mv = 1000 * min(fold_p, fold_n)
let tail_margin_mv = 1000 * (v(vdda) - v(xcore.tail) - abs(@m.xtailc.msky130_fd_pr__pfet_01v8[vdsat]))
echo "fold_margin_mv = $&fold_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* gain and high-pass corner
ac dec 20 1u 100k
let gdb = db(v(outp) - v(outn))
meas ac gain_db find gdb at=100
let hp_level = gain_db - 3
meas ac hp_hz when gdb=hp_level rise=1
echo "gain_db = $&gain_db"
echo "hp_hz = $&hp_hz"

* stack resistance from the corner and the 200 fF of Cf, and the DC shifts that it gives
let stack_ohm = 1 / (2 * pi * hp_hz * 200e-15)
let xp_drift_mv = 1e-12 * $hold_xp * stack_ohm
let cm_drift_mv = 1e-12 * $hold_cms * stack_ohm / 2
echo "stack_ohm = $&stack_ohm"
echo "xp_drift_mv = $&xp_drift_mv"
echo "cm_drift_mv = $&cm_drift_mv"

.endc

.end
