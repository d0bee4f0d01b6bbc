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

* output common-mode reference, from the SoC's reference buffer
.param vcm_level = 0.8

* vcm behind the buffer's 1 kohm output
.subckt bench_vcm vcm vss
VREF ref vss {vcm_level}
RREF ref vcm 1k noisy=0
.ends bench_vcm

* logic input, driven through 1 kohm
.subckt bench_drive source pin
RD source pin 1k noisy=0
.ends bench_drive

* 1 MHz clock from 1 us: coarse cycles, then fine ones, then low, as the SoC gates it once ready is high
* Each 5 ns edge of a fine cycle is a 1 ns ramp followed by sixteen staggered 0.25 ns steps. The
* corners of the steps put a breakpoint every 0.25 ns from 1 ns into the edge to its end, where the
* sequencer's clock buffer switches and its latches open and close (2.4 to 4 ns in from ff to ss).
* Without them ngspice can step through the latching in one step of 1 ns or more and the sequencer
* miscounts, on either edge. A coarse cycle has the same waveform with breakpoints at the ends of its
* edges only, so it must come where every flop is held clear. The last PULSE argument is the pulse
* count, and 0 would mean for ever, so both counts must be at least 1.
.subckt bench_clock clk vss params: high=1.8 coarse=10 fine=90
VC s0 vss PULSE(0 {high} 1u 5n 5n 495n 1u {coarse})
VLOW s1 s0 PULSE(0 {high / 5} {(1 + coarse) * 1u} 1n 1n 499n 1u {fine})
VS0 s2 s1 PULSE(0 {high / 20} {(1 + coarse) * 1u + 1n} 0.25n 0.25n 499.75n 1u {fine})
VS1 s3 s2 PULSE(0 {high / 20} {(1 + coarse) * 1u + 1.25n} 0.25n 0.25n 499.75n 1u {fine})
VS2 s4 s3 PULSE(0 {high / 20} {(1 + coarse) * 1u + 1.5n} 0.25n 0.25n 499.75n 1u {fine})
VS3 s5 s4 PULSE(0 {high / 20} {(1 + coarse) * 1u + 1.75n} 0.25n 0.25n 499.75n 1u {fine})
VS4 s6 s5 PULSE(0 {high / 20} {(1 + coarse) * 1u + 2n} 0.25n 0.25n 499.75n 1u {fine})
VS5 s7 s6 PULSE(0 {high / 20} {(1 + coarse) * 1u + 2.25n} 0.25n 0.25n 499.75n 1u {fine})
VS6 s8 s7 PULSE(0 {high / 20} {(1 + coarse) * 1u + 2.5n} 0.25n 0.25n 499.75n 1u {fine})
VS7 s9 s8 PULSE(0 {high / 20} {(1 + coarse) * 1u + 2.75n} 0.25n 0.25n 499.75n 1u {fine})
VS8 s10 s9 PULSE(0 {high / 20} {(1 + coarse) * 1u + 3n} 0.25n 0.25n 499.75n 1u {fine})
VS9 s11 s10 PULSE(0 {high / 20} {(1 + coarse) * 1u + 3.25n} 0.25n 0.25n 499.75n 1u {fine})
VS10 s12 s11 PULSE(0 {high / 20} {(1 + coarse) * 1u + 3.5n} 0.25n 0.25n 499.75n 1u {fine})
VS11 s13 s12 PULSE(0 {high / 20} {(1 + coarse) * 1u + 3.75n} 0.25n 0.25n 499.75n 1u {fine})
VS12 s14 s13 PULSE(0 {high / 20} {(1 + coarse) * 1u + 4n} 0.25n 0.25n 499.75n 1u {fine})
VS13 s15 s14 PULSE(0 {high / 20} {(1 + coarse) * 1u + 4.25n} 0.25n 0.25n 499.75n 1u {fine})
VS14 s16 s15 PULSE(0 {high / 20} {(1 + coarse) * 1u + 4.5n} 0.25n 0.25n 499.75n 1u {fine})
VS15 clk s16 PULSE(0 {high / 20} {(1 + coarse) * 1u + 4.75n} 0.25n 0.25n 499.75n 1u {fine})
.ends bench_clock

* whole front end with its pin drivers and loads, for the transient decks
* en rises at 10.3 us, which releases the flops' clear before the falling edge of cycle 9, and
* amp_rst falls on cycle 53 + count. The clock is fine from cycle 9 to two cycles past that and then
* stops, so a sequencer that counted longer would keep amp_rst high. With awake=0 (en held low)
* every cycle is coarse.
.subckt bench_afe sp sn en_source outp outn vcm vdda vddd vbench vss params: count=0 awake=1
XIREF iref vbench vss bench_iref
* vcm comes up with the supplies
VVCM vcm_ramp vss PWL(0 0 2u {vcm_level})
RVCM vcm_ramp vcm 1k
XEP sp elp bench_electrode
XEN sn eln bench_electrode
XCLKSRC clk_source vss bench_clock high={vddd} coarse={awake ? 9 : 56 + count} fine={awake ? 47 + count : 1}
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
