* Raife supply current by block, from the run-state op on the schematic
.include benches/fixture.spice

* the core's blocks, which the sign-off netlist lists only inside raife_core
.include spice/raife_ota.spice
.include spice/raife_bias.spice
.include spice/raife_cmfb.spice

* one supply source a block, all at vdd
VOTA vdd_ota 0 {vdd}
VBIAS vdd_bias 0 {vdd}
VCMFB vdd_cmfb 0 {vdd}
VINPUT vdd_input 0 {vdd}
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

* the core's three blocks, as raife_core connects them
XIN elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdd_input 0 raife_input
XOTA xp xn outp outn fn fp tail vbp vbpc vbn vbnc vbt vcmfb vdd_ota 0 raife_ota
XBIAS iref bias_en vbp vbpc vbn vbnc vbt vbcm vdd_bias 0 raife_bias
XCMFB cms vcm vbcm bias_en vcmfb vdd_cmfb 0 raife_cmfb
CLP outp 0 0.5p
CLN outn 0 0.5p

.include benches/dc_holds.spice

.control
* The holds stop a transient at its first step, so the currents come from the op. Its total
* is checked against the power bench's transient of the whole front end.
optran 1 1 1 0 10u 0
op
let ota_ua = -1e6 * i(vota)
let bias_ua = -1e6 * i(vbias)
let cmfb_ua = -1e6 * i(vcmfb)
let input_ua = -1e6 * i(vinput)
let iref_ua = 1e6 * i(v.xiref.vsense)
let analog_ua = ota_ua + bias_ua + cmfb_ua + input_ua
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
echo "cmfb_ua = $&cmfb_ua"
echo "input_ua = $&input_ua"
echo "iref_ua = $&iref_ua"
echo "analog_ua = $&analog_ua"
.endc

.end
