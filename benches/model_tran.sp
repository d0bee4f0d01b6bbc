* Raife amplifier blocks for the model: bias start, CM sense and reset release, large steps
.include benches/fixture.spice

VDD vdda 0 PWL(0 0 2u {vdd})
VBENCH vbench 0 PWL(0 0 2u {vdd})
XIREF iref vbench 0 bench_iref
VVCM vcm_ramp 0 PWL(0 0 2u {vcm_level})
RVCM vcm_ramp vcm 1k

* the sequencer's spacing at cnt = 0: cm_rst 33 and amp_rst 41 cycles after bias_en
VBE be_source 0 PWL(0 0 5u 0 5.005u {vdd})
XBE be_source bias_en bench_drive
VCMR cmr_source 0 PWL(0 0 2u {vdd} 38u {vdd} 38.005u 0)
XCMR cmr_source cm_rst bench_drive
VRST rst_source 0 PWL(0 0 2u {vdd} 46u {vdd} 46.005u 0)
XRST rst_source amp_rst bench_drive

* electrodes at a 300 mV offset, then 25 mV differential steps that drive the outputs to their limits
VSP sp 0 PWL(0 1.0 80u 1.0 80.005u 1.0125 120u 1.0125 120.005u 0.9875)
VSN sn 0 PWL(0 0.7 80u 0.7 80.005u 0.6875 120u 0.6875 120.005u 0.7125)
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
CWRST amp_rst 0 15f
CWCMR cm_rst 0 15f
CWEN bias_en 0 20f

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
tran 0.1u 160u
wrdata model_tran.dat v(bias_en) v(cm_rst) v(amp_rst) v(outp) v(outn) v(vcm) v(elp) v(eln)
.endc

.end
