# iref gate out of headroom at ss, 0 C, 1.62 V

iref enters the bias through an nfet pass gate with its gate on bias_en and its source on vbn. At ss, 0 C and 1.62 V vbn sits at 0.79 V, so the gate had 0.83 V of drive against a threshold of about 0.83 V with body effect. The device stayed subthreshold, the iref pin rose to 1.46 V, and the bench's PMOS source was left 0.16 V, so only 1.37 uA reached the bias. Every branch ran 8.5 % low at the slow corner. The start-up bench found it at the crossing of ss with low resistors and capacitors, where the trapezoidal ringing described below first hid it, and a separate review of the changed plan found it in the ac op at ss.

The pass gate is now an nfet_01v8_lvt of the same size. The iref pin sits 11 mV above vbn at ss, 0 C, 1.62 V and the bench source delivers 1.495 uA. The start-up bench holds iref within 10 % of 1.5 uA at every corner (rows startup_iref and startup_iref_slow).

# Trapezoidal ringing in the start-up bench

With a 1 us maximum step, the trapezoidal rule made the sampled iref alternate between 1.13 and 1.61 uA on every step at ss with low RC, and between 1.29 and 1.71 uA at ff, while the mean stayed put. The start-up deck now runs with Gear integration, which gives a flat 1.50 uA.
