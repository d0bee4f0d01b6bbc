* raife_cmfb: continuous-time CMFB amplifier, cms against vcm

.subckt raife_cmfb cms vcm vbcm bias_en vcmfb vdda vss

* tail, 1.5 uA, copy of the vbcm diode
XMT tail vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, 0.75 uA each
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

* power-down pull-up, turns the small top sources off
XMK vcmfb bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends raife_cmfb
