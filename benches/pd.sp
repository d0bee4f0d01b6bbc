* Raife power-down current, en held low
.include benches/fixture.spice
.include spice/raife_afe.spice

* supplies ramp up with en low, so that the run starts from zero
VDDA vdda 0 PWL(0 0 2u {vdd})
VDDD vddd 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vdd})
VEN en_source 0 0
VSP sp 0 1.0
VSN sn 0 0.7
XBENCH sp sn en_source outp outn vcm vdda vddd vbench 0 bench_afe count=15 awake=0

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
save i(vdda) i(vddd) i(v.xbench.xiref.vsense)
tran 0.1u 150u

* after the clock has stopped
meas tran analog_a avg i(vdda) from=110u to=150u
meas tran logic_a avg i(vddd) from=110u to=150u
meas tran iref_a avg i(v.xbench.xiref.vsense) from=110u to=150u
let ipd_analog_na = -1e9 * analog_a
let ipd_logic_na = -1e9 * logic_a
let ipd_iref_na = 1e9 * iref_a
echo "ipd_analog_na = $&ipd_analog_na"
echo "ipd_logic_na = $&ipd_logic_na"
echo "ipd_iref_na = $&ipd_iref_na"
.endc

.end
