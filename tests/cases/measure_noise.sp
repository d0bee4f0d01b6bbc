* Stand-in for the noise bench, a chain of known resistances from the input source to an ideal gain of 100

.include tests/cases/standin_op.spice
.param xp_level=0.85 xn_level=0.85
VXP xp 0 {xp_level}
VXN xn 0 {xn_level}

* Each pseudo-resistor element is a BSIM3 device, whose noise vectors are named as the kit's are. It sits
* in deep triode with no current, so its noise is that of its 100 kohm sheet over nrd and nrs squares
* (1 Mohm at the default). A negative multiplier gives it negative noise.
.model standin_element nmos level=8 version=3.3.0 vth0=0.5 rsh=1e5 kf=0 cj=0 cjsw=0 cjswg=0
.subckt element d s gate squares=5 multiplier=1
msky130_fd_pr__pfet_01v8 d gate s s standin_element w=10u l=0.15u pd=10u ps=10u nrd={squares} nrs={squares} m={multiplier}
.ends element

.param first_squares=5 first_multiplier=1 element_squares=5 other_res=4e6
.subckt input_chain in out gate
xrfp_0a in n1 gate element squares={first_squares} multiplier={first_multiplier}
xrfp_0b n1 n2 gate element squares={element_squares}
xrfp_1a n2 n3 gate element squares={element_squares}
xrfp_1b n3 n4 gate element squares={element_squares}
xrfp_2a n4 n5 gate element squares={element_squares}
xrfp_2b n5 n6 gate element squares={element_squares}
xrfp_3a n6 n7 gate element squares={element_squares}
xrfp_3b n7 n8 gate element squares={element_squares}
xrfn_0a n8 n9 gate element squares={element_squares}
xrfn_0b n9 n10 gate element squares={element_squares}
xrfn_1a n10 n11 gate element squares={element_squares}
xrfn_1b n11 n12 gate element squares={element_squares}
xrfn_2a n12 n13 gate element squares={element_squares}
xrfn_2b n13 n14 gate element squares={element_squares}
xrfn_3a n14 n15 gate element squares={element_squares}
xrfn_3b n15 n16 gate element squares={element_squares}
ROTHER n16 out {other_res}
.ends input_chain

VSP sp 0 dc 1.0 ac 1
VGATE gate 0 5
XIN sp chain gate input_chain
EOUTP outp 0 chain 0 50
EOUTN outn 0 chain 0 -50
