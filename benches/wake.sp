* Raife wake from power-down, with the sequencer
.include benches/fixture.spice
.include spice/raife_afe.spice

* supplies ramp up with en low, so that the run starts from zero
VDDA vdda 0 PWL(0 0 2u {vdd})
VDDD vddd 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vdd})
VEN en_source 0 PWL(0 0 10.3u 0 10.305u {vddd})
VSP sp 0 1.0
VSN sn 0 0.7
XBENCH sp sn en_source outp outn vcm vdda vddd vbench 0 bench_afe count={cnt}

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
* Steps next to breakpoints can be as short as 1e-14 s, which 11 digits barely tell apart at 60 us.
set numdgt=15
save v(xbench.en) v(xbench.xdut.amp_rst) v(xbench.xdut.cm_rst) v(xbench.xdut.bias_en) v(xbench.clk)
save v(outp) v(outn) v(vcm) v(xbench.xdut.cms)
* The clock's breakpoints hold the step short while the sequencer counts. Once it stops only the
* analog settles, and a 1 us step limit is enough.
tran 0.1u 250u 0 1u
let en = v(xbench.en)
let amp_rst = v(xbench.xdut.amp_rst)
let cm_rst = v(xbench.xdut.cm_rst)
let bias_en = v(xbench.xdut.bias_en)
let clk = v(xbench.clk)
wrdata wake.dat en amp_rst v(outp) v(outn) v(vcm) v(xbench.xdut.cms) cm_rst bias_en clk
.endc

.end
