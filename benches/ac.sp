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

* electrodes, 300 mV differential offset, 1 V differential AC
VSP sp 0 dc 1.0 ac 0.5
VSN sn 0 dc 0.7 ac 0.5 180
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xp xn outp outn cms amp_rst bias_en vcm vdda 0 raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* The run-state op through the pseudo-resistors (up to 1e16 ohm at ss) is not defined in ngspice,
* whose Newton and gmin stepping fail or stop anywhere within abstol. These inductors hold the
* DC state that reset leaves, xp at outn and cms at the outputs, and are open at every
* frequency analysed.
LHP xp outn 1e24
LHN xn outp 1e24
LHC cms outp 1e24

.control
* The stack nodes sit behind 1e16 ohm and more at ss, where the op does not converge at any
* smaller shunt. The 1e16 ohm from every node to ground moves no figure but the high-pass
* corner, which it raises.
option gshunt=1e-16
op

* control levels and input bias, read from the op
let ctl_err_mv = 1000 * max(abs(v(bias_en) - v(vdda)), abs(v(amp_rst)))
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "v_bias_en = $&v(bias_en)"
echo "v_amp_rst = $&v(amp_rst)"
echo "v_xp = $&v(xp)"
echo "v_xn = $&v(xn)"
echo "ctl_err_mv = $&ctl_err_mv"
echo "xp_err_mv = $&xp_err_mv"

* folding sinks and tail, margin above saturation
let fold_p = @m.xcore.xota.xms1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xms1a.msky130_fd_pr__nfet_01v8[vdsat]
let fold_n = @m.xcore.xota.xms2a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xms2a.msky130_fd_pr__nfet_01v8[vdsat]
let fold_margin_mv = 1000 * min(fold_p, fold_n)
let tail_margin_mv = 1000 * (abs(@m.xcore.xota.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmta.msky130_fd_pr__pfet_01v8[vdsat]))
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
