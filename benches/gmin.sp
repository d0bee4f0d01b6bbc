* Raife operating point and high-pass corner against gmin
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

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
op
set xp_first = $&v(xp)
ac dec 20 1u 100k
let gdb = db(v(outp) - v(outn))
meas ac gain_db find gdb at=100
let hp_level = gain_db - 3
meas ac hp_hz when gdb=hp_level rise=1
set hp_first = $&hp_hz

* gmin 100 times lower must move neither v(xp) nor the corner
option gmin=1e-21
op
let xp_shift = abs(v(xp) - $xp_first) / abs($xp_first)
set xp_shift = $&xp_shift
ac dec 20 1u 100k
let gdb2 = db(v(outp) - v(outn))
meas ac gain2_db find gdb2 at=100
let hp_level2 = gain2_db - 3
meas ac hp2_hz when gdb2=hp_level2 rise=1
let hp_shift = abs(hp2_hz - $hp_first) / $hp_first
let xp_shift_pct = 100 * $xp_shift
let hp_shift_pct = 100 * hp_shift
let gmin_shift_pct = max(xp_shift_pct, hp_shift_pct)
echo "xp_shift_pct = $&xp_shift_pct"
echo "hp_shift_pct = $&hp_shift_pct"
echo "gmin_shift_pct = $&gmin_shift_pct"
.endc

.end
