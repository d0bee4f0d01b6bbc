* Stand-in for the noise bench, known resistances behind a known input capacitor and an ideal gain of 100, with known stacks, held currents and reset tees

.include tests/cases/standin_op.spice
.param xp_level=0.85 xn_level=0.85 temperature=27
.temp {temperature}

* Each pseudo-resistor element is a BSIM3 device, whose noise vectors are named as the kit's are.
* Its channel is off and it carries no current, so it conducts only through its drain junction,
* is/vt plus gmin, and its noise is that of its drain resistance, the 100 kohm sheet over twice
* squares (1 Mohm at the default). The junction ties the internal drain to the source, so a source
* resistance would sit outside the path. With js at 1 A/m2 the drain area in m2 is is in A.
* Raising gate_level turns the channel on. A negative multiplier gives the element negative noise.
.model standin_element nmos level=8 version=3.3.0 vth0=0.5 rsh=1e5 kf=0 cj=0 cjsw=0 cjswg=0 js=1 jsw=0 tnom={temperature}
.subckt element d s gate squares=5 multiplier=1 saturation=26n
msky130_fd_pr__pfet_01v8 d gate s s standin_element w=10u l=0.15u ad={saturation} pd=10u ps=10u nrd={2 * squares} nrs=0 m={multiplier}
.ends element

* The inner device of a reset tee hangs from xp or xn with its drain and body left floating, so
* that it conducts nothing at AC and only its op figures count. Its source junction is the given
* saturation current and its drain junction four times that, which the deck must leave out.
.subckt tee_inner s gate saturation=26n
msky130_fd_pr__pfet_01v8_lvt d gate s b standin_element w=10u l=0.15u as={saturation} ad={4 * saturation} ps=10u pd=10u nrs=0 nrd=0
.ends tee_inner

.param first_squares=5 first_multiplier=1 element_squares=5 other_res=4e6 xp_saturation=26n xn_saturation=26n
.param switch_xp_saturation=2.6n switch_xn_saturation=2.6n
.subckt input_chain in out gate inn gaten
xrfp_0a in n1 gate element squares={first_squares} multiplier={first_multiplier} saturation={xp_saturation}
xrfp_0b n1 n2 gate element squares={element_squares} saturation={xp_saturation}
xrfp_1a n2 n3 gate element squares={element_squares} saturation={xp_saturation}
xrfp_1b n3 n4 gate element squares={element_squares} saturation={xp_saturation}
xrfp_2a n4 n5 gate element squares={element_squares} saturation={xp_saturation}
xrfp_2b n5 n6 gate element squares={element_squares} saturation={xp_saturation}
xrfp_3a n6 n7 gate element squares={element_squares} saturation={xp_saturation}
xrfp_3b n7 n8 gate element squares={element_squares} saturation={xp_saturation}
xrfn_0a n8 n9 gate element squares={element_squares} saturation={xn_saturation}
xrfn_0b n9 n10 gate element squares={element_squares} saturation={xn_saturation}
xrfn_1a n10 n11 gate element squares={element_squares} saturation={xn_saturation}
xrfn_1b n11 n12 gate element squares={element_squares} saturation={xn_saturation}
xrfn_2a n12 n13 gate element squares={element_squares} saturation={xn_saturation}
xrfn_2b n13 n14 gate element squares={element_squares} saturation={xn_saturation}
xrfn_3a n14 n15 gate element squares={element_squares} saturation={xn_saturation}
xrfn_3b n15 n16 gate element squares={element_squares} saturation={xn_saturation}
ROTHER n16 out {other_res}
xswp_b in gate tee_inner saturation={switch_xp_saturation}
xswn_b inn gaten tee_inner saturation={switch_xn_saturation}
.ends input_chain

* input capacitors, xp behind the input and xn behind an AC ground
* The chain hangs from xp with its far end open, so it carries no current and its noise reaches
* the output as it is. Its gate rides on xp, so that the elements' gate capacitance does not load
* xp. The inductors set the op levels and are open from 1 Hz up.
.param cin=1n
VSP sp 0 dc 1.0 ac 1
CINP sp xp {cin}
CINN xn 0 {cin}
VXP xp_bias 0 {xp_level}
LXP xp xp_bias 1e24
VXN xn_bias 0 {xn_level}
LXN xn xn_bias 1e24
.param gate_level=-5
VGATE gate xp {gate_level}
VGATEN gaten xn {gate_level}
XIN xp chain gate xn gaten input_chain
EOUTP outp 0 chain xn 50
EOUTN outn 0 chain xn -50

* currents through the holds
.param hold_xp=1n hold_xn=-3n
IHXP 0 hxp {hold_xp}
LH_rfp_xp hxp 0 1
IHXN 0 hxn {hold_xn}
LH_rfn_xn hxn 0 1

* the bench's own stack, held-current and tee sources, as in the deck
VSTACKP stackp 0 0
RSTACKP stackp 0 1
FSTACKP outn xp VSTACKP 0
VSTACKN stackn 0 0
RSTACKN stackn 0 1
FSTACKN outp xn VSTACKN 0
VHELDP heldp 0 0
RHELDP heldp 0 1
FHELDP outn xp VHELDP 0
VHELDN heldn 0 0
RHELDN heldn 0 1
FHELDN outp xn VHELDN 0
BTEMP temperature 0 V=temper
VSWITCHP switchp 0 0
RSWITCHP switchp 0 1
FSWITCHP vcm xp VSWITCHP 0
VSWITCHN switchn 0 0
RSWITCHN switchn 0 1
FSWITCHN vcm xn VSWITCHN 0
