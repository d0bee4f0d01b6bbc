* Raife amplifier blocks for the model: gain, band edges, output op and noise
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

* wire loads as in raife_afe
CWXP xp 0 12f
CWXN xn 0 12f
CWCM cms 0 10f
CWOP outp 0 20f
CWON outn 0 20f

* run-state op with the stacks held as reset leaves them
.include benches/dc_holds.spice

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
op
let dm_op_mv = 1000 * (v(outp) - v(outn))
let cm_op_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "dm_op_mv = $&dm_op_mv"
echo "cm_op_mv = $&cm_op_mv"

ac dec 20 1u 1meg
let gdb = db(v(outp) - v(outn))
let gph = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_db find gdb at=100
meas ac gain_phase_deg find gph at=100
let edge_level = gain_db - 3
meas ac hp_hz when gdb=edge_level rise=1
meas ac lp_hz when gdb=edge_level fall=1 from=100
echo "gain_db = $&gain_db"
echo "gain_phase_deg = $&gain_phase_deg"
echo "hp_hz = $&hp_hz"
echo "lp_hz = $&lp_hz"
set wr_singlescale
set wr_vecnames
let gain_curve_db = gdb
wrdata model_gain.dat gain_curve_db

* 1 Hz steps, because a dec sweep ends on its last point below 500 Hz
noise v(outp, outn) vsp lin 500 1 500 1
setplot noise2
let vn_uvrms = 1e6 * inoise_total
echo "vn_uvrms = $&vn_uvrms"
setplot noise1
wrdata model_noise.dat inoise_spectrum
.endc

.end
