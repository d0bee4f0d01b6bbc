# DC gain in the common-mode loop, three attempts

The CMFB amplifier is a pair with diode loads, and its vcmfb diode drives the small top sources in a ratio of five to six. Its DC gain from cms to the output current is therefore half the top sources' transconductance, about 13 uS a side, whatever the pair's size or current. 100 nA of static current error among tail, sinks and top sources leaves about 8 mV on the output CM. More DC gain needs a high-impedance node in the loop, and the output nodes are already one. None of the three ways tried below is in the design. The loop is still the diode-loaded one, and the rows that ask for more gain stand in signoff/pending.

The constraint that each attempt ran into is the reset phase. While amp_rst is high the reset switches tie each output to xp, so the outputs carry the 20 pF of Cin. With the bridges closed the CM loop crosses over near 50 kHz there, against 0.7 MHz in the run state. After the bias-start dip the outputs slew back against that load for about 10 us. The CM must then be settled before cm_rst opens the bridges 33 cycles after bias_en, because the sense capacitors hold whatever error is left at that moment.

## 1. An integrating path beside the diode-loaded pair

A small OTA (lvt pfet pair 24/8 a side, nfet mirror 4/20, 0.15 uA tail on vbp) integrated cms - vcm onto 1.6 pF and added up to 0.3 uA to the vcmfb diode through an nfet. The pair's tail dropped to 1.2 uA so that the whole stayed at 1.5 uA. In the run state pm_cm was 71 to 75 degrees and the op's output CM stayed within -2.5 and +2.3 mV of vcm over 30 seeds at tt, ss and sfc (schematic). In the wake the output CM ended 37.4 mV above vcm at tt and 5.7 mV below at ss. The integrator wound up during the dip and in reset its zero, near 80 kHz, lay above the loop's crossover, so the CM rang with a period of about 20 us and was 18 to 22 mV off when the bridges opened. A tail on vcmfb or on dump made the op fail at the cold corners in some seeds, and the tail on vbp fixed that.

## 2. The same path with less windup

We tried vint precharged to vcm in power-down, one capacitor instead of two, no capacitor, the actuator's current limited to twice its nominal by a series nfet on vbcm, and the integrator's tail on dump. Without a capacitor the wake settled (the CM entered its band 19 to 21 us after bias_en at tt, ss and sfc) but pm_cm fell to 42 degrees. Every other variant left the CM 7 to 25 mV off when cm_rst fell at one of tt, ss and sfc, and the tail on dump deadlocked with the actuator off.

## 3. Larger vcmfb mirror units

If the random part of the error came from the small 1/4 mirror units, 2/8 units would halve it. With them pm_cm fell to 51 degrees, and six divider units on cms brought it back to 67 to 69 degrees. The op's output CM over 10 seeds at tt then spread from -1.6 to +6.0 mV, against -3.2 to +4.5 mV before, so these units are not the main source.

## Where the random part comes from

To see which devices set the spread, a 1 mV source was put in series with each gate of the OTA, the bias and the CMFB in turn, and the op gave the output CM's shift (schematic, tt). Weighted by a Pelgrom sigma of 5 mV um over the square root of the gate area, the largest terms are the tail replica in the bias (XMTD, 3.9 mV of CM per mV, 1.4 mV) and the sink unit under it (XMTN, 1.3 mV), then the vbcm diode and the CMFB tail (0.9 mV each) and the CMFB pair (0.6 mV a device). The root sum is 3.2 mV, close to the 2.8 mV that the seeds show. The tail replica sets 6 uA through a 4:1 copy, so 1 mV on it moves the tail by about 120 nA, and the loop's 13 uS a side turns that into about 4 mV. More DC gain in the loop divides every term but the CMFB pair's own offset.

## Where the design stands

The lower common mode of the input headroom fix removed the largest static error, the tail running short at sfc. On a matched part the extracted core's op now puts the output CM 0.08, -0.21, 0.57, 0.25 and -2.17 mV from vcm at tt, ss, ff, fhl and sfc. Over 10 seeds the spread is -3.2 to +4.5 mV at tt and -5.4 to +1.8 mV at sfc. The next attempt would give the integrator a reset-mode crossover of its own, for example by holding it until the dip has passed, or by a longer fixed wait in the sequencer.

Figures are from the transient of the model bench's block deck (benches/model_tran.sp) and the ac deck's op, run in plain ngspice on copies of signoff's schematic and extracted run folders. Those copies were not kept.
