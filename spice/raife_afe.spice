* raife_afe: Raife ECG front end, top level

.subckt raife_afe elp eln outp outn vcm iref clk rst_n en cnt3 cnt2 cnt1 cnt0 ready vdda vddd vss

XINPUT elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdda vss raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda vss raife_core
XSEQ clk rst_n en cnt3 cnt2 cnt1 cnt0 bias_en cm_rst amp_rst ready vddd vss raife_seq

* wire loads between blocks, estimated for the floorplan
* xp, xn and cms run about 100 um from the capacitor array to the core
CWXP xp vss 12f
CWXN xn vss 12f
CWCM cms vss 10f
CWOP outp vss 20f
CWON outn vss 20f
CWRST amp_rst vss 15f
CWCMR cm_rst vss 15f
CWEN bias_en vss 20f

.ends raife_afe
