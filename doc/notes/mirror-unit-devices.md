# Mirror ratios at the process corners

With the folding sinks drawn as one W = 9 um device against a W = 3 um replica, the sinks carried 4.93 uA instead of 4.5 uA at ss and ff while tt was close. The cascode branches then needed far more current from the CMFB than the small top sources can give, and the output common mode moved by up to 35 mV.

The kit scales each device's corner shift of V_th with 1/W and 1/(W·L), so devices of different width shift differently at ss and ff and a W ratio is not a current ratio there. Every mirror is now built from repeated unit devices of one width and length (sinks 4/20, top sources 2/8, tail 24/8, CMFB loads 1/4), each its own instance.

Figures here are from schematic ngspice runs of the blocks in scratch decks that were not kept, with the closed loop that the text names.
