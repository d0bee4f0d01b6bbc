* raife_core: OTA, bias and CMFB amplifier

.include raife_ota.spice
.include raife_bias.spice
.include raife_cmfb.spice

.subckt raife_core xp xn outp outn cms vcm iref bias_en vdda vss

XOTA xp xn outp outn vbp vbpc vbn vbnc vbt vcmfb vdda vss raife_ota
XBIAS iref bias_en vbp vbpc vbn vbnc vbt vbcm vdda vss raife_bias
XCMFB cms vcm vbcm bias_en vcmfb vdda vss raife_cmfb

* wire loads, estimated for a core of about 60 x 80 um
CWXP xp vss 8f
CWXN xn vss 8f
CWOP outp vss 15f
CWON outn vss 15f
CWCM cms vss 6f
CWVCM vcm vss 10f
CWBP vbp vss 12f
CWBPC vbpc vss 10f
CWBN vbn vss 12f
CWBNC vbnc vss 10f
CWBT vbt vss 6f
CWBCM vbcm vss 6f
CWCMFB vcmfb vss 5f

.ends raife_core
