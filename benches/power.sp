* Raife supply power, running after wake
.include benches/fixture.spice
.include spice/raife_afe.spice

* supplies ramp up with en low, so that the run starts from zero
VDDA vdda 0 PWL(0 0 2u {vdd})
VDDD vddd 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vdd})
VEN en_source 0 PWL(0 0 10.3u 0 10.305u {vddd})
VSP sp 0 1.0
VSN sn 0 0.7
XBENCH sp sn en_source outp outn vcm vdda vddd vbench 0 bench_afe count=15

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
save i(vdda) i(vddd) i(v.xbench.xiref.vsense) v(vdda) v(vddd)
* the clock stops at 72 us, long before the window
tran 0.1u 300u 0 1u
meas tran analog_a avg i(vdda) from=150u to=300u
meas tran logic_a avg i(vddd) from=150u to=300u
meas tran iref_a avg i(v.xbench.xiref.vsense) from=150u to=300u
meas tran analog_v avg v(vdda) from=150u to=300u
meas tran logic_v avg v(vddd) from=150u to=300u
let analog_ua = -1e6 * analog_a
let iref_ua = 1e6 * iref_a
let logic_na = -1e9 * logic_a
let power_uw = 1e6 * (analog_v * (iref_a - analog_a) - logic_v * logic_a)
echo "analog_ua = $&analog_ua"
echo "iref_ua = $&iref_ua"
echo "logic_na = $&logic_na"
echo "power_uw = $&power_uw"
.endc

.end
