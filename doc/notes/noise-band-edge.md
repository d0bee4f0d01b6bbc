# Noise band short of 500 Hz

The noise bench swept `dec 20 1 500`, and ngspice ends a sweep by decades on its last point below the stop frequency, which at 20 points a decade is 446.7 Hz. inoise_total therefore covered 1 to 446.7 Hz, 11 % short of the specification's band. The test of the deck's measure lines found it, because a stand-in resistor of known noise integrated to 445.7 Hz of bandwidth instead of 499 Hz. The sweep is now `lin 500 1 500`, and the input-referred noise at tt went from 4.96 to 5.03 uVrms on the extracted core (`signoff sim signoff/raife.toml noise --corner tt`, before and after). The model bench's noise run had the same sweep and was changed with it.
