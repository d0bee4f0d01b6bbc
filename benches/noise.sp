* Raife input-referred noise, 1 to 500 Hz, from .noise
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

* input referred to the elp electrode, eln held
VSP sp 0 dc 1.0 ac 1
VSN sn 0 dc 0.7
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdda 0 raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* run-state op with the stacks held as reset leaves them
.include benches/dc_holds.spice

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
op
let ctl_err_mv = 1000 * max(max(abs(v(bias_en) - v(vdda)), abs(v(amp_rst))), abs(v(cm_rst)))
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "ctl_err_mv = $&ctl_err_mv"
echo "xp_err_mv = $&xp_err_mv"

* 1 Hz steps, because a dec sweep ends on its last point below 500 Hz (446.7 Hz at 20 a decade)
noise v(outp, outn) vsp lin 500 1 500 1
setplot noise2

* a device with negative noise can make the integral NaN, and then nothing is printed
if inoise_total ge 0
  let vn_uvrms = 1e6 * inoise_total
  echo "vn_uvrms = $&vn_uvrms"
end

* pseudo-resistors' share, in quadrature
* The core's devices are renumbered once it is extracted, so only the input network's are named.
* The shares are added in one expression, so that a missing device voids the sum instead of counting as zero.
set shares = 0
foreach device m.xin.xrfp_0a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_0b.msky130_fd_pr__pfet_01v8 m.xin.xrfp_1a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_1b.msky130_fd_pr__pfet_01v8 m.xin.xrfp_2a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_2b.msky130_fd_pr__pfet_01v8 m.xin.xrfp_3a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_3b.msky130_fd_pr__pfet_01v8 m.xin.xrfn_0a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_0b.msky130_fd_pr__pfet_01v8 m.xin.xrfn_1a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_1b.msky130_fd_pr__pfet_01v8 m.xin.xrfn_2a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_2b.msky130_fd_pr__pfet_01v8 m.xin.xrfn_3a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_3b.msky130_fd_pr__pfet_01v8
  set shares = "$shares + inoise_total.$device^2"
end
let pseudo = $shares
if pseudo ge 0
  let vn_pseudo_uvrms = 1e6 * sqrt(pseudo)
  echo "vn_pseudo_uvrms = $&vn_pseudo_uvrms"
end
.endc

.end
