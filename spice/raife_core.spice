* raife_core: OTA, bias and CMFB amplifier

.include raife_ota.spice
.include raife_bias.spice
.include raife_cmfb.spice

.subckt raife_core xp xn outp outn cms vcm iref bias_en vdda vss

* fn, fp and tail are named here, so that benches find them on the extracted core too
XOTA xp xn outp outn fn fp tail vbp vbpc vbn vbnc vbt vcmfb vdda vss raife_ota
XBIAS iref bias_en vbp vbpc vbn vbnc vbt vbcm vdda vss raife_bias
XCMFB cms vcm vbcm bias_en vcmfb vdda vss raife_cmfb

.ends raife_core
