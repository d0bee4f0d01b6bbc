* Stand-in for the top bench, a differential 200 Hz sine from 100 us with a common mode, an offset and a second harmonic

.param amplitude=0.2 phase=0 offset=0 second=0
VOUTP outp second_p SIN(0.9 {amplitude / 2} 200 100u 0 {phase})
VSECOND second_p offset_p SIN(0 {second} 400 100u)
VOFFSET offset_p 0 {offset}
VOUTN outn 0 SIN(0.9 {-amplitude / 2} 200 100u 0 {phase})
