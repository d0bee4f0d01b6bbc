* Copies of a folding sink and a tail unit of the core, held at its gate and drain voltages

ESINKG sink_gate 0 xcore.vbn 0 1
ESINKP sinkp_drain 0 xcore.fn 0 1
ESINKN sinkn_drain 0 xcore.fp 0 1
XSINKP sinkp_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINKN sinkn_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
ETAILG tail_gate 0 xcore.vbt 0 1
ETAILD tail_drain 0 xcore.tail 0 1
XTAILC tail_drain tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
