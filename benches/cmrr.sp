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

* the same electrode source drives both inputs for the CM run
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
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "xp_err_mv = $&xp_err_mv"

ac lin 1 50 50
let dm_gain = mag(v(outp) - v(outn))
set dm_gain = $&dm_gain[0]

* 1 V common mode
alter vsp acmag=1
alter vsn acmag=1
alter vsn acphase=0
ac lin 1 50 50
let cm_gain = mag(v(outp) - v(outn))
let cmrr_db = 20 * log10($dm_gain / cm_gain[0])
echo "cmrr_db = $&cmrr_db"
.endc

.end
