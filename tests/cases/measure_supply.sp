* Stand-in for the power and pd benches, supply and iref currents that step to known values at 100 us and at run_at

.param supply=1.8 logic_supply=1.8
VDDA vdda 0 {supply}
VDDD vddd 0 {logic_supply}

* drawn currents, large up to 100 us, then one value up to run_at and another after it
.param run_at=200u
.param analog_wake=1m analog_down=50n analog_run=10u
.param logic_wake=2u logic_down=0.2n logic_run=50n
.param iref_wake=3u iref_down=1p iref_run=1.5u
IANALOG vdda 0 PWL(0 {analog_wake} 100u {analog_wake} 100.1u {analog_down} {run_at} {analog_down} {run_at + 0.1u} {analog_run})
ILOGIC vddd 0 PWL(0 {logic_wake} 100u {logic_wake} 100.1u {logic_down} {run_at} {logic_down} {run_at + 0.1u} {logic_run})

* iref through the bench source's sense, as v.xbench.xiref.vsense
.subckt iref_sense iref vss
ISET vss out PWL(0 {iref_wake} 100u {iref_wake} 100.1u {iref_down} {run_at} {iref_down} {run_at + 0.1u} {iref_run})
VSENSE out iref 0
.ends iref_sense
.subckt bench_standin vss
XIREF iref vss iref_sense
RIREF iref vss 1k
.ends bench_standin
XBENCH 0 bench_standin
