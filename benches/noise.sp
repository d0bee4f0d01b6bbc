* Raife input-referred noise, 1 to 500 Hz, from .noise
.include benches/fixture.spice

VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
XIREF iref vbench 0 bench_iref
XVCM vcm 0 bench_vcm
VBE be_source 0 {vdd}
XBE be_source bias_en bench_drive
VRST rst_source 0 0
XRST rst_source amp_rst bench_drive
VCMR cmr_source 0 0
XCMR cmr_source cm_rst bench_drive

* input referred to the elp electrode, eln held
VSP sp 0 dc 1.0 ac 1
VSN sn 0 dc 0.7
XEP sp elp bench_electrode
XEN sn eln bench_electrode

XIN elp eln xp xn outp outn cms amp_rst cm_rst bias_en vcm vdda 0 raife_input
XCORE xp xn outp outn cms vcm iref bias_en vdda 0 raife_core
CLP outp 0 0.5p
CLN outn 0 0.5p

* run-state op with the stacks held as reset leaves them
.include benches/dc_holds.spice

* stack and held-current noise
* The kit's pfet is all but silent at V_DS = 0, so each stack's 4kT/R and the shot noise of the
* current held at xp or xn are put back here. Each is the noise of a shorted 1 ohm resistor at the
* run's temperature, carried across the stack by a CCCS whose gain .control sets from the op.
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

* reset tee noise
* The inner device of each tee is as silent at zero bias as the stacks' elements, so its 4kT G is
* put back the same way, from xp or xn to vcm, where its well and the parked tee node sit.
VSWITCHP switchp 0 0
RSWITCHP switchp 0 1
FSWITCHP vcm xp VSWITCHP 0
VSWITCHN switchn 0 0
RSWITCHN switchn 0 1
FSWITCHN vcm xn VSWITCHN 0

.control
* no transient operating point, which would hide an op that Newton cannot reach
optran 1 1 1 0 10u 0
op
let ctl_err_mv = 1000 * max(max(abs(v(bias_en) - v(vdda)), abs(v(amp_rst))), abs(v(cm_rst)))
let xp_err_mv = 1000 * max(abs(v(xp) - v(vcm)), abs(v(xn) - v(vcm)))
echo "ctl_err_mv = $&ctl_err_mv"
echo "xp_err_mv = $&xp_err_mv"

* stack resistances, pseudo-resistors' shares
* Each stack is the sum of its elements' channel and drain-junction resistances in the op (the
* source junction is shorted by the well tie). The high-pass corner would give R only through Cf,
* which moves with the cap corner, only for both sides together, and 40 % high at ss and sfc.
* The shares and resistances are built as single expressions, so that a missing device voids them
* instead of counting as zero. Each set line carries one @{} at most, because two crash ngspice.
set shares = 0
set stack_xp = 0
set stack_xn = 0
set conducting = 1
foreach device m.xin.xrfp_0a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_0b.msky130_fd_pr__pfet_01v8 m.xin.xrfp_1a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_1b.msky130_fd_pr__pfet_01v8 m.xin.xrfp_2a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_2b.msky130_fd_pr__pfet_01v8 m.xin.xrfp_3a.msky130_fd_pr__pfet_01v8 m.xin.xrfp_3b.msky130_fd_pr__pfet_01v8
  set shares = "$shares + inoise_total.$device^2"
  set channel = "@{$device}[gds]"
  set junction = "@{$device}[gbd]"
  set stack_xp = "$stack_xp + 1 / ($channel + $junction)"
  set conducting = "$conducting * (($channel + $junction) gt 0)"
end
foreach device m.xin.xrfn_0a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_0b.msky130_fd_pr__pfet_01v8 m.xin.xrfn_1a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_1b.msky130_fd_pr__pfet_01v8 m.xin.xrfn_2a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_2b.msky130_fd_pr__pfet_01v8 m.xin.xrfn_3a.msky130_fd_pr__pfet_01v8 m.xin.xrfn_3b.msky130_fd_pr__pfet_01v8
  set shares = "$shares + inoise_total.$device^2"
  set channel = "@{$device}[gds]"
  set junction = "@{$device}[gbd]"
  set stack_xn = "$stack_xn + 1 / ($channel + $junction)"
  set conducting = "$conducting * (($channel + $junction) gt 0)"
end
let stacks_conduct = $conducting
let stack_xp_ohm = $stack_xp
let stack_xn_ohm = $stack_xn
let held_xp_a = abs(i(lh_rfp_xp))
let held_xn_a = abs(i(lh_rfn_xn))
let kelvin = v(temperature) + 273.15

* noise current gains
* 1 ohm gives 4kT, so a gain of 1 / sqrt(R) gives 4kT/R, and sqrt(q I / 2kT) gives 2qI.
* A gain is only taken as set once it reads back, so that a missing source voids its figures.
set stack_set = 0
set held_set = 0
if stacks_conduct
  let stack_xp_gain = 1 / sqrt(stack_xp_ohm)
  let stack_xn_gain = 1 / sqrt(stack_xn_ohm)
  alter fstackp gain = stack_xp_gain
  alter fstackn gain = stack_xn_gain
  if @fstackp[gain] eq stack_xp_gain and @fstackn[gain] eq stack_xn_gain
    set stack_set = 1
    echo "stack_xp_ohm = $&stack_xp_ohm"
    echo "stack_xn_ohm = $&stack_xn_ohm"
  end
end
if kelvin gt 0 and held_xp_a ge 0 and held_xn_a ge 0
  let held_xp_gain = sqrt(1.602176634e-19 * held_xp_a / (2 * 1.380649e-23 * kelvin))
  let held_xn_gain = sqrt(1.602176634e-19 * held_xn_a / (2 * 1.380649e-23 * kelvin))
  alter fheldp gain = held_xp_gain
  alter fheldn gain = held_xn_gain
  if @fheldp[gain] eq held_xp_gain and @fheldn[gain] eq held_xn_gain
    set held_set = 1
  end
end

* reset tee conductances
* Only the inner device of a tee touches xp or xn, by its channel (gds) and its source junction
* (gbs). Its drain junction is on the parked tee node and does not count.
let switch_xp_channel = @m.xin.xswp_b.msky130_fd_pr__pfet_01v8_lvt[gds]
let switch_xp_junction = @m.xin.xswp_b.msky130_fd_pr__pfet_01v8_lvt[gbs]
let switch_xn_channel = @m.xin.xswn_b.msky130_fd_pr__pfet_01v8_lvt[gds]
let switch_xn_junction = @m.xin.xswn_b.msky130_fd_pr__pfet_01v8_lvt[gbs]
let switch_xp_siemens = switch_xp_channel + switch_xp_junction
let switch_xn_siemens = switch_xn_channel + switch_xn_junction
set switch_set = 0
if switch_xp_siemens gt 0 and switch_xn_siemens gt 0
  let switch_xp_gain = sqrt(switch_xp_siemens)
  let switch_xn_gain = sqrt(switch_xn_siemens)
  alter fswitchp gain = switch_xp_gain
  alter fswitchn gain = switch_xn_gain
  if @fswitchp[gain] eq switch_xp_gain and @fswitchn[gain] eq switch_xn_gain
    set switch_set = 1
    let switch_xp_ohm = 1 / switch_xp_siemens
    let switch_xn_ohm = 1 / switch_xn_siemens
    echo "switch_xp_ohm = $&switch_xp_ohm"
    echo "switch_xn_ohm = $&switch_xn_ohm"
  end
end

* 1 Hz steps, because a dec sweep ends on its last point below 500 Hz (446.7 Hz at 20 a decade)
noise v(outp, outn) vsp lin 500 1 500 1
setplot noise2

let stack_noise = inoise_total_rstackp^2 + inoise_total_rstackn^2
let held_noise = inoise_total_rheldp^2 + inoise_total_rheldn^2
let switch_noise = inoise_total_rswitchp^2 + inoise_total_rswitchn^2
if $stack_set and stack_noise ge 0
  let vn_stack_uvrms = 1e6 * sqrt(stack_noise)
  echo "vn_stack_uvrms = $&vn_stack_uvrms"
end
if $held_set and held_noise ge 0
  let vn_held_uvrms = 1e6 * sqrt(held_noise)
  echo "vn_held_uvrms = $&vn_held_uvrms"
end
if $switch_set and switch_noise ge 0
  let vn_switch_uvrms = 1e6 * sqrt(switch_noise)
  echo "vn_switch_uvrms = $&vn_switch_uvrms"
end

* inoise_total holds the added terms once their gains are set
* A device with negative noise can make the integral NaN, and then nothing is printed.
if $stack_set and $held_set and $switch_set and stack_noise ge 0 and held_noise ge 0 and switch_noise ge 0 and inoise_total ge 0
  let vn_uvrms = 1e6 * inoise_total
  echo "vn_uvrms = $&vn_uvrms"
end

* pseudo-resistors' share, in quadrature
* The core's devices are renumbered once it is extracted, so only the input network's are named.
let pseudo = $shares + stack_noise + held_noise
if $stack_set and $held_set and pseudo ge 0
  let vn_pseudo_uvrms = 1e6 * sqrt(pseudo)
  echo "vn_pseudo_uvrms = $&vn_pseudo_uvrms"
end
.endc

.end
