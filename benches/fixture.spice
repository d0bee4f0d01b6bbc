* Raife testbench sources

* electrode, 51 kohm parallel 47 nF
.subckt bench_electrode source pin
RE source pin 51k noisy=0
CE source pin 47n
.ends bench_electrode

* iref source, a PMOS mirror with real compliance
* Fed from its own bench supply so that its current can be counted apart from vdda.
.subckt bench_iref iref vbench vss
ISET gate vss 1.5u
XMD gate gate vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO out gate vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSENSE out iref 0
.ends bench_iref

* vcm reference, 0.85 V behind the 1 kohm output of the SoC's reference buffer
.subckt bench_vcm vcm vss
VREF ref vss 0.85
RREF ref vcm 1k noisy=0
.ends bench_vcm

* logic input, driven through 1 kohm
.subckt bench_drive source pin
RD source pin 1k noisy=0
.ends bench_drive

* whole front end with its pin drivers and loads, for the transient decks
* The clock gives 100 cycles from 1 us on, then stops low once ready is long high, as the SoC
* gates it. Its 5 ns edges are written as PWL vertices every 0.25 ns, because each vertex is a
* breakpoint. With a plain PULSE ngspice steps through the flops' latching in 1 ns steps and the
* counter of the sequencer skips states. cnt is a parameter of the instance.
.subckt bench_afe sp sn en_source outp outn vcm vdda vddd vbench vss params: count=0
XIREF iref vbench vss bench_iref
* vcm comes up with the supplies
VVCM vcm_ramp vss PWL(0 0 2u 0.85)
RVCM vcm_ramp vcm 1k
XEP sp elp bench_electrode
XEN sn eln bench_electrode
VCLK clk_free vss PWL(0n {vddd*0} 0.25n {vddd*0.05} 0.5n {vddd*0.1} 0.75n {vddd*0.15} 1n {vddd*0.2} 1.25n {vddd*0.25} 1.5n {vddd*0.3} 1.75n {vddd*0.35} 2n {vddd*0.4} 2.25n {vddd*0.45} 2.5n {vddd*0.5} 2.75n {vddd*0.55} 3n {vddd*0.6} 3.25n {vddd*0.65} 3.5n {vddd*0.7} 3.75n {vddd*0.75} 4n {vddd*0.8} 4.25n {vddd*0.85} 4.5n {vddd*0.9} 4.75n {vddd*0.95} 5n {vddd*1} 500n {vddd*1} 500.25n {vddd*0.95} 500.5n {vddd*0.9} 500.75n {vddd*0.85} 501n {vddd*0.8} 501.25n {vddd*0.75} 501.5n {vddd*0.7} 501.75n {vddd*0.65} 502n {vddd*0.6} 502.25n {vddd*0.55} 502.5n {vddd*0.5} 502.75n {vddd*0.45} 503n {vddd*0.4} 503.25n {vddd*0.35} 503.5n {vddd*0.3} 503.75n {vddd*0.25} 504n {vddd*0.2} 504.25n {vddd*0.15} 504.5n {vddd*0.1} 504.75n {vddd*0.05} 505n {vddd*0} 1000n {vddd*0}) r=0 td=1u
BCLK clk_source vss V = time < 100.9u ? v(clk_free) : 0
XCLK clk_source clk bench_drive
XENABLE en_source en bench_drive
VRSTN rst_n_source vss {vddd}
XRSTN rst_n_source rst_n bench_drive
VC3 cnt3_source vss {vddd * floor(count / 8)}
VC2 cnt2_source vss {vddd * (floor(count / 4) - 2 * floor(count / 8))}
VC1 cnt1_source vss {vddd * (floor(count / 2) - 2 * floor(count / 4))}
VC0 cnt0_source vss {vddd * (count - 2 * floor(count / 2))}
XC3 cnt3_source cnt3 bench_drive
XC2 cnt2_source cnt2 bench_drive
XC1 cnt1_source cnt1 bench_drive
XC0 cnt0_source cnt0 bench_drive
XDUT elp eln outp outn vcm iref clk rst_n en cnt3 cnt2 cnt1 cnt0 ready vdda vddd vss raife_afe
CLP outp vss 0.5p
CLN outn vss 0.5p
CREADY ready vss 20f
.ends bench_afe
