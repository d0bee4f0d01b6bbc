* raife_bias: wide-swing cascode bias, 1.5 uA a branch from iref

.subckt raife_bias iref bias_en vbp vbpc vbn vbnc vbt vbcm vdda vss

* enable inverter
* L 0.5 for low leakage in power-down
XMIP bias_enb bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* iref gate, opens in power-down so that iref stops
XMEN vbn bias_en iref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn from iref through a replica of the sink and its cascode
* The replica sink sits at the folding-node voltage, so the 3:1 copy into the sinks holds.
XMRC vbn vbnc nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS nr vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* vbnc feeds itself through the cascoded vbp and vbpc branches, so the generator has a second
* state with no current, vbp at vdda and iref pushed to its compliance. vbp high then lifts vbnc
* through this pair. In operation vbp sits at or below vbnc and the pair is off.
XMSE nsu bias_en vdda vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU nsu vbp vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbnc diode, wide-swing
* W/L 0.084 against 8 for the NMOS cascodes. The textbook quarter assumes square law, and
* these devices sit in moderate inversion, so the diode must be far smaller to leave the folding
* nodes 50 mV above the sinks' V_DS,sat with the cascodes' body effect. L 6 gave more margin
* but the op at ss no longer converged.
XMNPA na vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPB na vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPC na vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPD na vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPE na vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNQ vbnc vbpc na vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp through a replica of the top source and its cascode
XMPSA np vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSB np vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSC np vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSD np vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSE np vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR vbp vbpc np vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC vbp vbnc nq vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPN nq vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbpc diode, wide-swing, W/L 0.21 against 8 for the PMOS cascodes
XMQD vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQC vbpc vbnc nb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQN nb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbt from a quarter-size replica of the tail
* The lvt device copies the input pair at half its current, with its gate on vbn, which sits
* 0.1 to 0.16 V below the input common mode at every corner. The replica's V_SD then follows the
* tail's, so the CMFB has little static tail error to absorb. The replica is drawn 1% narrow to
* centre what is left, because 10 nA of tail error moves the output common mode by about 3 mV.
XMTD nv vbt vdda vdda sky130_fd_pr__pfet_01v8 w=23.75 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTR vbt vbn nv nv sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=5 ad=8.7 as=8.7 pd=33.4 ps=33.4
XMTC vbt vbnc nt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN nt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbcm diode, equal to the CMFB tail
XMCPA nc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPB nc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPC nc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPD nc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPE nc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCQ vbcm vbpc nc vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCD vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down clamps, gates to their off rails
XMK1 vbn bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 vbnc bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 vbcm bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 vbp bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK5 vbpc bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK6 vbt bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends raife_bias
