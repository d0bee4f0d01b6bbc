* Raife bias start-up, supplies ramped in 2 us and in 1 ms, and bias_en toggled
.include benches/fixture.spice

* Each copy holds the amplifier in reset, so that its outputs follow vcm and every branch
* current is set by the bias generator alone.
.subckt bench_startup vdda vbench vcm_source bias_en_source vss
XIREF iref vbench vss bench_iref
RVCM vcm_source vcm 1k noisy=0
XBE bias_en_source bias_en bench_drive
XRST vdda amp_rst bench_drive
XCMR vdda cm_rst bench_drive
VSP sp vss 1.0
VSN sn vss 0.7
XEP sp elp bench_electrode
XEN sn eln bench_electrode
XIN elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdda vss raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda vss raife_core
CLP outp vss 0.5p
CLN outn vss 0.5p
.ends bench_startup

* fast ramp, then bias_en off for 40 us and for 1 us
VFAST vfast 0 PWL(0 0 2u {vdd})
VFASTB vfastb 0 PWL(0 0 2u {vdd})
VFASTC vfastc 0 PWL(0 0 2u {vcm_level})
VBEF befast 0 PWL(0 0 2u {vdd} 80u {vdd} 80.005u 0 120u 0 120.005u {vdd} 200u {vdd} 200.005u 0 201u 0 201.005u {vdd})
XFAST vfast vfastb vfastc befast 0 bench_startup

* slow ramp, bias_en follows the supply
VSLOW vslow 0 PWL(0 0 1m {vdd})
VSLOWB vslowb 0 PWL(0 0 1m {vdd})
VSLOWC vslowc 0 PWL(0 0 1m {vcm_level})
XSLOW vslow vslowb vslowc vslow 0 bench_startup

* The trapezoidal rule rang on the iref node with period 2 steps at ss, so the run uses Gear.
.options method=gear

.control
* no transient operating point, which would hide a start that does not converge
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
tran 0.1u 1.1m 0 1u
let fast_supply = v(vfast)
let fast_enable = v(xfast.bias_en)
let fast_vdda = -i(vfast)
let fast_iref = i(v.xfast.xiref.vsense)
let slow_supply = v(vslow)
let slow_enable = v(xslow.bias_en)
let slow_vdda = -i(vslow)
let slow_iref = i(v.xslow.xiref.vsense)
wrdata startup.dat fast_supply fast_enable fast_vdda fast_iref slow_supply slow_enable slow_vdda slow_iref
.endc

.end
