[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39
max = 41
unit = "dB"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 55
samples = 30
unit = "dB"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 100
unit = "us"
