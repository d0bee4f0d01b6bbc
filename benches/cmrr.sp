* Raife CMRR at 50 Hz, run with mismatch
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

* both electrodes carry the same AC signal in the CM run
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

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
op
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "xp_err_mv = $&xp_err_mv"

ac lin 1 50 50
let dm_gain = mag(v(outp) - v(outn))
set dm_first = "$&dm_gain"

* 1 V common mode
alter vsp acmag=1
alter vsn acmag=1
alter vsn acphase=0
ac lin 1 50 50
let cm_gain = mag(v(outp) - v(outn))
let cmrr_db = 20 * log10($dm_first / cm_gain)
echo "dm_gain = $dm_first"
echo "cm_gain = $&cm_gain"
echo "cmrr_db = $&cmrr_db"
.endc

.end
