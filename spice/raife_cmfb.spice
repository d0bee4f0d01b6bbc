* raife_cmfb: continuous-time CMFB amplifier, cms against vcm, with an integrating path

.subckt raife_cmfb cms vcm vbcm vbp bias_en vcmfb vdda vss

* tail, 1.2 uA, copy of the 1.5 uA vbcm diode
* The pair carries less than the vcmfb diode's 0.75 uA so that XMX can make up the rest.
XMT tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=8 ad=1.39 as=1.39 pd=10.18 ps=10.18

* input pair, 0.6 uA each
* lvt, so that the tail keeps about 0.3 V at ss, 0 C with 0.8 V in
* 64 um2 a side in two fingers, because its offset lands on the output common mode one to one
XM1 dump cms tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2 vcmfb vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* loads
* The vcmfb diode is five units against six of the small top sources on each side, so they carry
* 0.9 uA at balance. Its low impedance keeps the vcmfb pole several times above the CM crossover.
XMDA vcmfb vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB vcmfb vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC vcmfb vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD vcmfb vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDE vcmfb vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDDA dump dump vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDDB dump dump vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDDC dump dump vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDDD dump dump vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDDE dump dump vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating path
* The diode-loaded pair alone has a DC gain near 1, so 100 nA of current error among the tail,
* sinks and top sources left about 8 mV on the output CM. A small OTA integrates cms - vcm onto
* vint, and XMX adds its current to the vcmfb diode until the error is gone. The integrator's
* offset, not the currents, then sets the static CM error.
* tail 0.15 uA, half a top source unit on vbp
* A tail on vcmfb or dump made a second loop through the pair, and the op failed at the cold
* corners in some seeds.
XMIT itail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt pfet pair with its n-well on the common source, four 6/8 fingers a side
* Its offset and the mirror's set the static CM error, 1.3 mV sigma over fixed seeds at tt.
* W/L 3 keeps V_SG low enough for the tail at sf, 0 C, 1.62 V.
XMI1 vint cms itail itail sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=4 ad=3.48 as=5.22 pd=26.32 ps=37.74
XMI2 imir vcm itail itail sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=4 ad=3.48 as=5.22 pd=26.32 ps=37.74
* nfet mirror load, output on the cms side so that vint falls as cms rises
* 80 um2 each, long so that the pair's offset is not doubled by theirs
XMIN2 imir imir vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN1 vint imir vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* integrating capacitor, a pfet gate to vdda, about 1.6 pF
* It puts the integrator's zero near 90 kHz, a tenth of the CM crossover.
XMCI vdda vint vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCJ vdda vint vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* actuator, about 0.15 uA into the vcmfb diode at balance
XMX vcmfb vint vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down: vcmfb pulled up turns the small top sources off, vint pulled down turns XMX off
XMK vcmfb bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEP enb bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKI vint enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends raife_cmfb
