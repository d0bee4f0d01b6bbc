* Raife OTA input common-mode range: both inputs swept together, where the tail, the input pair or a folding sink leaves saturation
.include benches/fixture.spice

VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
XIREF iref vbench 0 bench_iref
XVCM vcm 0 bench_vcm
VBE be_source 0 {vdd}
XBE be_source bias_en bench_drive

* both OTA inputs on one source, and the outputs' common mode sensed for the CMFB as the
* input network's units do it in the run
VIC xp 0 {vcm_level}
VXN xn xp 0
XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
RSP outp cms 10meg noisy=0
RSN outn cms 10meg noisy=0
CLP outp 0 0.5p
CLN outn 0 0.5p

.include benches/ac_probes.spice

* a copy of one input pair device, held at the core's own gate, source and drain voltages
EPAIRG pair_gate 0 xp 0 1
EPAIRS pair_source 0 xcore.tail 0 1
EPAIRD pair_drain 0 xcore.fn 0 1
XPAIRC pair_drain pair_gate pair_source pair_source sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=62.9 ps=75.48

.control
optran 1 1 1 0 10u 0
save vdda xcore.tail xcore.fn xcore.fp xp outp outn vcm @m.xtailc.msky130_fd_pr__pfet_01v8[vdsat] @m.xsinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xsinkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xpairc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc VIC 0 1.9 5m

* margins above saturation, in volts, against the input common mode
let tail = v(vdda) - v(xcore.tail) - abs(@m.xtailc.msky130_fd_pr__pfet_01v8[vdsat])
let pair = v(xcore.tail) - v(xcore.fn) - abs(@m.xpairc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let fold = min(v(xcore.fn) - @m.xsinkp.msky130_fd_pr__nfet_01v8[vdsat], v(xcore.fp) - @m.xsinkn.msky130_fd_pr__nfet_01v8[vdsat])
let low_margin = min(pair, fold)
meas dc icmr_high_v when tail=0 fall=1
echo "icmr_high_v = $&icmr_high_v"

* the pair and the sinks can stay in saturation down to 0 V, which then is the lower limit
if low_margin[0] > 0
  echo "icmr_low_v = 0"
else
  meas dc icmr_low_v when low_margin=0 rise=1
  echo "icmr_low_v = $&icmr_low_v"
end
.endc

.end
