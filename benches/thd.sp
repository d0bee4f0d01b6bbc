* Raife THD at 1.4 Vpp differential output, 200 Hz
.include benches/fixture.spice
.include spice/raife_afe.spice

* supplies ramp up with en low, so that the run starts from zero
VDDA vdda 0 PWL(0 0 2u {vdd})
VDDD vddd 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vdd})
VEN en_source 0 PWL(0 0 10.3u 0 10.305u {vddd})

* 15 mVpp differential tone from 100 us, on a 300 mV electrode offset
* At the lowest corner gain (39.9 dB) it gives 1.48 Vpp, 5 % over the swing row.
.param tone=3.75m
VSP sp 0 SIN(1.0 {tone} 200 100u)
VSN sn 0 SIN(0.7 {-tone} 200 100u)
XBENCH sp sn en_source outp outn vcm vdda vddd vbench 0 bench_afe count=0

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcm)
tran 1u 15.1m 0 10u
wrdata thd.dat v(outp) v(outn) v(vcm)
.endc

.end
