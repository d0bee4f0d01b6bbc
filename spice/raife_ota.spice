* raife_ota: PMOS-input folded-cascode OTA, fully differential

.subckt raife_ota xp xn outp outn fn fp tail vbp vbpc vbn vbnc vbt vcmfb vdda vss

* tail, 6 uA
* L 8 for output resistance, so that the 4:1 copy of the vbt replica holds at every corner
* Unit devices here and in every mirror, because the kit's corner shift of V_th depends on W.
XMTA tail vbt vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTB tail vbt vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTC tail vbt vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTD tail vbt vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair, 3 uA each, n-well on the common source
* lvt because a pfet_01v8 pair needs about 1 V of V_SG and leaves the tail no room
* 200 um2 a side for flicker noise, which keeps Cp near 0.5 pF
XMP1 fn xp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=62.9 ps=75.48
XMP2 fp xn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=62.9 ps=75.48

* folding sinks, 4.5 uA each
* L 20, the longest the kit models, because the sinks' flicker noise dominated at L 8
XMS1A fn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1B fn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1C fn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2A fp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2B fp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2C fp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes, 1.5 uA, W/L 8 against the much smaller gate diode in raife_bias
XMNC1 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC2 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascodes, 1.5 uA, W/L 8 against the W/L 0.21 gate diode in raife_bias
XMPC1 outn vbpc sn vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC2 outp vbpc sp vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top sources on vbp, 0.6 uA each
* long and wide for flicker noise, the largest PMOS contribution
XMTS1A sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTS1B sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTS2A sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTS2B sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top sources on vcmfb, 0.9 uA each
* Six units against the five of the vcmfb diode give the CM loop about 13 uS a side, so that
* 30 nA of mismatch between sinks, tail and top sources moves the output CM by about 2 mV.
* They stay small because their gate capacitance sets the vcmfb pole.
XMTF1A sn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF1B sn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF1C sn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF1D sn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF1E sn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF1F sn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF2A sp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF2B sp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF2C sp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF2D sp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF2E sp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF2F sp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends raife_ota
