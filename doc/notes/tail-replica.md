# Tail current error and the output common mode

With unit devices the remaining common-mode error came from the tail. Its diode sat at V_SD = V_SG, about 1.2 V, while the tail itself sees 0.19 V at ss and 0.84 V at ff, and channel-length modulation moved the tail current by up to 2%. The CMFB has only about 3 uS of effective transconductance per side, so 0.1 uA of error moved the output common mode by 30 mV, against a 10 mV band in the wake and THD runs.

vbt now comes from a quarter-size replica of the tail under an lvt replica of the input device whose gate is on vbn. vbn sits 0.1 to 0.16 V below the input common mode at every corner, so the replica's V_SD follows the tail's. The replica is 1% narrower to centre what is left. The output common mode in a closed-loop op with resistive feedback is now within 5 mV of vcm at tt, ss and ff.

Figures here are from schematic ngspice runs of the blocks in scratch decks that were not kept, with the closed loop that the text names.
