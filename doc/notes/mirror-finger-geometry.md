# Finger width of mirrored devices in the drawing

The first drawing of the CMFB split its tail (6/8 um) into two 3/8 um fingers, while its vbcm diode in the bias stayed one 6/8 um finger. LVS merges parallel fingers, so it matched. In simulation the narrow fingers carried 10 % less current for the same gate voltage, the CMFB pair lost 0.15 uA of tail, and the output common mode of the extracted core sat 10 mV below vcm at every corner (0.33 mV on the schematic at tt).

The CMFB tail is now one 6/8 um finger like its diode. The CMFB pair is drawn as two 8/4 um fingers a side, and the schematic now says so with nf=2, so both simulate alike. After the change the extracted core gives the same op as the schematic (xp 0.33 mV from vcm at tt, 2.12 mV at ss). The per-finger sizes of every device class were compared between the schematic and the extracted netlist by a short script that was not kept, and they now agree.
