# Output common mode with mismatch

With the first sizing the CMFB changed the top-source current by only about 4 uA per volt of cms error on each side. The sinks (9 uA in all), the tail (6 uA) and the top sources (3 uA) each come from their own replica in the bias generator, and 0.4 % of mismatch between one unit and its replica is 20 to 30 nA. That moved the output common mode by up to 21 mV over 30 seeds at tt, and the CMFB pair's own offset (4/2 um lvt, about 2.7 mV) added to it.

The small top sources on vcmfb now carry 0.9 uA of the 1.5 uA per side, six units against five in the vcmfb diode, which gives about 13 uS per side. The CMFB pair is 16/4 um. The higher loop gain raised the CM crossover to 1.8 MHz and cut pm_cm to 60 degrees, so two unit capacitors from cms to vss now divide the CM sense. They bring the crossover back to about 0.9 MHz and pm_cm to 75 degrees, and leave the DC error alone because DC at cms is set by the pseudo-resistors. Over 30 seeds at tt, xp (which follows the output common mode at DC) now stays within 8.1 mV of vcm (`signoff sim signoff/raife.toml cmrr --corner tt --samples 30`, schematic).

The noise rose from 4.72 to 4.95 uVrms at tt, because the small top sources now carry more of the current.
