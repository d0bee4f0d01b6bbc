* Raife power-down current, en held low
.include benches/fixture.spice
.include spice/raife_afe.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VBENCH vbench 0 {vdd}
VEN en_source 0 0
VSP sp 0 1.0
VSN sn 0 0.7
XBENCH sp sn en_source outp outn vcm vdda vddd vbench 0 bench_afe count=15

.control
tran 20n 150u

* after the clock has stopped
meas tran analog_a avg i(vdda) from=80u to=150u
meas tran logic_a avg i(vddd) from=80u to=150u
meas tran iref_a avg i(v.xbench.xiref.vsense) from=80u to=150u
let ipd_analog_na = -1e9 * analog_a
let ipd_logic_na = -1e9 * logic_a
let ipd_iref_na = 1e9 * iref_a
echo "ipd_analog_na = $&ipd_analog_na"
echo "ipd_logic_na = $&ipd_logic_na"
echo "ipd_iref_na = $&ipd_iref_na"
.endc

.end
