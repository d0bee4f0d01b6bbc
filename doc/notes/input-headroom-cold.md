# Input pair headroom at sf, 0 C, 1.62 V

The crossings had run sf and fs only at 1.8 V and 27 C. Where slow PMOS meets the cold end and the low supply, the lvt pair's threshold rises to 0.67 V, and at 3 uA it needs 0.64 V of V_SG. With the input common mode at 0.85 V the tail node sat at 1.48 V, 0.14 V below vdda, and the tail unit's V_SD,sat is 0.11 V there. tail_margin read 29 mV against 50 mV, the upper end of the input common-mode range was only 23 mV above vcm, and the tail ran 2 % short. That shortfall was the largest static current error in the CM loop, so the wake ended with the output CM 7.9 mV below vcm on a matched part. Over 30 seeds the CMRR fell to 50.4 dB, and one seed's op did not converge.

## Fix

The output common-mode reference, and with it the input common mode, is now 0.8 V. Every 50 mV off the input common mode is 50 mV more for the tail. A wider pair would have given about 23 mV per doubling of W/L and a larger Cp, and a shorter tail would have spoiled the vbt replica's copy.

The lower common mode costs swing at the bottom of the output, where the NMOS cascode and sink need about 0.4 V. THD at the 1.48 Vpp tone rose from 0.045 % to 0.091 % at ss and from 0.198 % to 0.238 % at fhl, against the 1 % limit (schematic runs of `thd` at ss, sfc and fhl).

## Results

On the extracted core (`signoff sim signoff/raife.toml ac cmrr icmr --corner tt,ss,ff,fhl,sfc --samples 0`, then `cmrr --corner sfc,tt --samples 30`):

| Figure | Limit | 0.85 V | 0.8 V |
|---|---|---|---|
| tail_margin_mv at sfc | at least 50 | 29.1 | 71.7 |
| tail_margin_mv at ss | at least 50 | 76.0 | 123.3 |
| icmr_high_v at sfc, above vcm | reported | 23 mV | 73 mV |
| cmrr_db at sfc, worst of 30 seeds | at least 55 | 50.4 | 61.2 |
| cmrr_db at tt, worst of 30 seeds | at least 55 | 69.4 | 69.4 |
| output CM from vcm in the op at sfc, matched | under 3 | 7.9 (wake) | 2.2 |

Every op of the 60 cmrr seeds converged.
