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

* input referred to the elp electrode, eln held
VSP sp 0 dc 1.0 ac 1
VSN sn 0 dc 0.7
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xp xn outp outn cms amp_rst bias_en vcm vdda 0 raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

.control
op
let ctl_err_mv = 1000 * max(abs(v(bias_en) - v(vdda)), abs(v(amp_rst)))
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "ctl_err_mv = $&ctl_err_mv"
echo "xp_err_mv = $&xp_err_mv"

noise v(outp, outn) vsp dec 20 1 500 1
setplot noise2
let vn_uvrms = 1e6 * inoise_total
echo "vn_uvrms = $&vn_uvrms"

* contributions by device group, in quadrature
let pair = 0
foreach device xmp1 xmp2
  let pair = pair + inoise_total.m.xcore.xota.$device.msky130_fd_pr__pfet_01v8_lvt^2
end
let sink = 0
foreach device xms1a xms1b xms1c xms2a xms2b xms2c
  let sink = sink + inoise_total.m.xcore.xota.$device.msky130_fd_pr__nfet_01v8^2
end
let top = 0
foreach device xmts1a xmts1b xmts1c xmts1d xmts2a xmts2b xmts2c xmts2d xmtf1a xmtf1b xmtf2a xmtf2b
  let top = top + inoise_total.m.xcore.xota.$device.msky130_fd_pr__pfet_01v8^2
end
let vn_pair_uvrms = 1e6 * sqrt(pair)
let vn_sink_uvrms = 1e6 * sqrt(sink)
let vn_top_uvrms = 1e6 * sqrt(top)
echo "vn_pair_uvrms = $&vn_pair_uvrms"
echo "vn_sink_uvrms = $&vn_sink_uvrms"
echo "vn_top_uvrms = $&vn_top_uvrms"
.endc

.end
