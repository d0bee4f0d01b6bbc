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
echo "hold_xp_fa = $&hold_xp_fa"
echo "hold_cms_fa = $&hold_cms_fa"

* stack resistances from the op
* Each stack is the sum of its elements' channel and drain-junction resistances, as in the noise
* bench. The high-pass corner would give it only through Cf, which moves with the cap corner.
* A missing device voids the sums rather than counting as zero, and each set line carries one
* @{} at most, because two crash ngspice.
set conducting = 1
foreach stack rfp rfn rsp rsn
  set sum = 0
  foreach element 0a 0b 1a 1b 2a 2b 3a 3b
    set device = m.xin.x{$stack}_{$element}.msky130_fd_pr__pfet_01v8
    set channel = "@{$device}[gds]"
    set junction = "@{$device}[gbd]"
    set sum = "$sum + 1 / ($channel + $junction)"
    set conducting = "$conducting * (($channel + $junction) gt 0)"
  end
  let {$stack}_ohm = $sum
end
let stacks_conduct = $conducting

* DC shifts over seconds
* xp and xn each sit behind one feedback stack, cms behind both sense stacks in parallel.
if stacks_conduct
  let stack_ohm = max(rfp_ohm, rfn_ohm)
  let sense_ohm = rsp_ohm * rsn_ohm / (rsp_ohm + rsn_ohm)
  let xp_drift_mv = 1e-12 * hold_xp_fa * stack_ohm
  let cm_drift_mv = 1e-12 * hold_cms_fa * sense_ohm
  echo "stack_ohm = $&stack_ohm"
  echo "sense_ohm = $&sense_ohm"
  echo "xp_drift_mv = $&xp_drift_mv"
  echo "cm_drift_mv = $&cm_drift_mv"
end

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

.endc

.end
