* Raife whole front end: wake with the sequencer, then gain of a 200 Hz tone
.include benches/fixture.spice
.include spice/raife_afe.spice

* supplies ramp up with en low, so that the run starts from zero
VDDA vdda 0 PWL(0 0 2u {vdd})
VDDD vddd 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vdd})
VEN en_source 0 PWL(0 0 10.3u 0 10.305u {vddd})

* 2 mV differential tone from 100 us, on a 300 mV electrode offset
VSP sp 0 SIN(1.0 1m 200 100u)
VSN sn 0 SIN(0.7 -1m 200 100u)
XBENCH sp sn en_source outp outn vcm vdda vddd vbench 0 bench_afe count=0

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
save v(outp) v(outn)
tran 1u 15.1m 0 10u

* fundamental of the last two periods, by quadrature
let vd = v(outp) - v(outn)
let phase = 2 * pi * 200 * (time - 100e-6)
let vs = vd * sin(phase)
let vc = vd * cos(phase)
meas tran sin_part integ vs from=5.1m to=15.1m
meas tran cos_part integ vc from=5.1m to=15.1m
let amplitude = sqrt(sin_part^2 + cos_part^2) * 2 / 10e-3
let gain_db = 20 * log10(amplitude / 2e-3)
let out_amplitude_mv = 1000 * amplitude
echo "out_amplitude_mv = $&out_amplitude_mv"
echo "gain_db = $&gain_db"
.endc

.end
