* Raife OTA input common-mode range: vcm swept, where the tail, the input pair or a folding sink leaves saturation
.include benches/fixture.spice

VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
XIREF iref vbench 0 bench_iref
VREF vcm_source 0 0.85
RREF vcm_source vcm 1k noisy=0

VBE be_source 0 {vdd}
XBE be_source bias_en bench_drive
VRST rst_source 0 0
XRST rst_source amp_rst bench_drive
VCMR cmr_source 0 0
XCMR cmr_source cm_rst bench_drive

VSP sp 0 1.0
VSN sn 0 0.7
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdda 0 raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* the stacks held as reset leaves them, so the OTA inputs sit at the output CM, which is vcm
.include benches/dc_holds.spice
.include benches/ac_probes.spice

* a copy of one input pair device, held at the core's own gate, source and drain voltages
EPAIRG pair_gate 0 xp 0 1
EPAIRS pair_source 0 xcore.tail 0 1
EPAIRD pair_drain 0 xcore.fn 0 1
XPAIRC pair_drain pair_gate pair_source pair_source sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=62.9 ps=75.48

.control
optran 1 1 1 0 10u 0
save vdda xcore.tail xcore.fn xcore.fp xp vcm @m.xtailc.msky130_fd_pr__pfet_01v8[vdsat] @m.xsinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xsinkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xpairc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc VREF 0.3 1.5 5m

* margins above saturation, in volts, against vcm
let tail = v(vdda) - v(xcore.tail) - abs(@m.xtailc.msky130_fd_pr__pfet_01v8[vdsat])
let pair = v(xcore.tail) - v(xcore.fn) - abs(@m.xpairc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let fold = min(v(xcore.fn) - @m.xsinkp.msky130_fd_pr__nfet_01v8[vdsat], v(xcore.fp) - @m.xsinkn.msky130_fd_pr__nfet_01v8[vdsat])
let low_margin = min(pair, fold)
meas dc icmr_high_v when tail=0 fall=1
meas dc icmr_low_v when low_margin=0 rise=1
echo "icmr_high_v = $&icmr_high_v"
echo "icmr_low_v = $&icmr_low_v"
.endc

.end
