* Raife wake from power-down, with the sequencer
.include benches/fixture.spice
.include spice/raife_afe.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VBENCH vbench 0 {vdd}
VEN en_source 0 PWL(0 0 5u 0 5.005u {vddd})
VSP sp 0 1.0
VSN sn 0 0.7
XBENCH sp sn en_source outp outn vcm vdda vddd vbench 0 bench_afe count={cnt}

* cms starts 80 mV low, as after a power-up with en low
.ic v(xbench.xdut.cms)=0.77

.control
set wr_singlescale
set wr_vecnames
tran 20n 250u
let en = v(xbench.en)
let amp_rst = v(xbench.xdut.amp_rst)
wrdata wake.dat en amp_rst v(outp) v(outn) v(vcm)
.endc

.end
