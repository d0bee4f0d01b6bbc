* Raife core alone, open-loop differential gain at 1 Hz
.include benches/fixture.spice

VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
XIREF iref vbench 0 bench_iref
XVCM vcm 0 bench_vcm
VBE be_source 0 {vdd}
XBE be_source bias_en bench_drive

XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* CM sense as the input network has it, one unit from each output and a DC path beside it
CSP outp cms 200f
CSN outn cms 200f
RSP outp cms 1t noisy=0
RSN outn cms 1t noisy=0

* unity DC feedback through inductors that are open at 1 Hz, and the AC drive through capacitors
LFP outn xp 1e18
LFN outp xn 1e18
CDP dp xp 1
CDN dn xn 1
VDP dp 0 dc 0 ac 0.5
VDN dn 0 dc 0 ac 0.5 180

* Source stepping stalls near zero supply at ss, 0 C. Newton starts from the intended op instead.
.nodeset v(xp)=0.8 v(xn)=0.8 v(outp)=0.8 v(outn)=0.8 v(cms)=0.8

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
op
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "xp_err_mv = $&xp_err_mv"

ac lin 1 1 1
let a0 = mag(v(outp) - v(outn)) / mag(v(xp) - v(xn))
let a0_db = 20 * log10(a0)
echo "a0_db = $&a0_db"
.endc

.end
