# Offset lost in reset through the cms bridges

The first wake sequence closed the cms bridges for as long as amp_rst was high. In reset the reset switches also tie xp to outn and xn to outp, so the two bridges joined outp and outn through a few tens of kilohms. That left the OTA a differential gain of about 2 in reset, so its offset was never stored on Cin. On release the offset reappeared at the output multiplied by (Cin + Cf + Cp)/Cf, and then decayed with the pseudo-resistors' time constant of seconds. With six fixed mismatch seeds at tt, five ended the wake 26 to 57 mV off (`signoff sim signoff/raife.toml wake --corner tt --at cnt=0 --samples 6`, schematic).

Clamping cms to vcm only while bias_en was low, and leaving it floating from bias start, kept the differential output right but stored the wrong charge on cms. The CMFB's tail and vcmfb nodes swing by hundreds of mV at bias start and couple into the floating cms through its input pair's gate capacitance, so the output common mode ended 8 to 33 mV high.

The bridges now have their own control, cm_rst, from the sequencer. They close in power-down and stay closed through the bias start, so cms is equalised with the outputs once the CMFB is running. They open eight clock cycles before amp_rst falls, which gives the followers time to store the offset on Cin with their full gain. The same run with ten seeds at each count now ends with the differential output within 2.7 mV (see the review table, R1).
