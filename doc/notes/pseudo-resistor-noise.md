# Pseudo-resistor and reset tee noise left out of .noise

The noise row is ngspice's .noise of the whole front end, referred to the elp electrode and integrated from 1 to 500 Hz. Each feedback stack (eight pfet_01v8 elements between xp and outn, likewise between xn and outp) sits at V_DS = 0. There the kit's pfet makes almost no channel noise, and its junctions make none at all. The stacks' share therefore read 0.0011 uVrms at ff, although each stack is 4.74e12 ohm there and, like any resistor in equilibrium, drives a noise current of 4kT/R into xp. The current that the holds carry at xp and xn, which in a long run flows through the stacks, has shot noise 2qI that the deck did not count either.

The reset tees are silent for the same reason. The inner device of each tee is a pfet_01v8_lvt whose source is on xp or xn, whose drain is on the tee node that the nfet parks at vcm, and whose n-well is on vcm, so it sits at zero bias. Its source junction is 1.46e12 ohm at ff, a third of a stack, and at fhl its channel adds a sixth to that conductance. The model gives the device 0.004 uVrms a side at fhl, where 4kT G gives 1.11 uVrms a side.

## Fix

The noise bench puts all three back as noise current sources. Each source is a shorted 1 ohm resistor at the run's temperature, and a CCCS carries its noise into xp or xn. The stack and held-current sources sit across the stacks (from outn into xp, from outp into xn), and the tee sources sit between vcm and xp or xn, where the tee's well and parked node are. The CCCS gains are set in .control from the op. A gain of 1/sqrt(R) gives 4kT/R, sqrt(G) gives 4kT G, and sqrt(qI/2kT) gives 2qI. .noise then refers the sources to the input and integrates them as it does every device.

| Figure | Source | Counted in |
|---|---|---|
| `vn_stack_uvrms` | 4kT/R of both feedback stacks | `vn_uvrms`, `vn_pseudo_uvrms` |
| `vn_held_uvrms` | 2qI of the currents held at xp and xn | `vn_uvrms`, `vn_pseudo_uvrms` |
| `vn_switch_uvrms` | 4kT G of both reset tees' inner devices | `vn_uvrms` |

Each figure is both sides in quadrature, and each is void when one of its devices, holds or sources, or the temperature probe, is missing. The tees are not part of the pseudo-resistors' share, so the row noise_pseudo does not see them.

R is the sum of the eight elements' 1/(gds + gbd) in the op. The source junction of each element is shorted by its well tie, so it does not count. G is the tee's inner device's gds + gbs. Its drain junction is on the tee node, which the nfet holds at vcm, so it does not count either. The bench prints 1/G of each side as `switch_xp_ohm` and `switch_xn_ohm`.

A current into xp and the signal through Cin reach the output through the same network. The current is therefore referred to the input as i/(2 pi f Cin) at every frequency, whatever the loop gain, Cf or high-pass corner. An ac run at ff confirmed this to 0.04 % from 0.01 Hz to 1 kHz, through the 0.19 Hz corner. We still let .noise do the transfer and the integral rather than integrate the formula, because Cin moves with the cap corner (17.46 pF at ff) and the sources then see exactly what the other devices see. Note that ngspice refers each 1 Hz step with the gain at its upper end. These 1/f² terms therefore read 0.4 % low at ff, where the gain still rises by 1.7 % across the band.

## Results

| Corner | Stack (ohm) | Tee (ohm) | vn_stack_uvrms | vn_held_uvrms | vn_switch_uvrms | vn_uvrms, none added | vn_uvrms, stacks and holds | vn_uvrms, all | vn_pseudo_uvrms |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.88e14 | 1.53e14 | 0.066 | 0.010 | 0.117 | 5.033 | 5.034 | 5.035 | 0.066 |
| ss | 1.79e16 | 5.98e15 | 0.0091 | 0.0043 | 0.016 | 4.985 | 4.985 | 4.985 | 0.010 |
| ff | 4.74e12 | 1.46e12 | 0.811 | 0.076 | 1.460 | 5.133 | 5.197 | 5.398 | 0.815 |
| fhl | 4.74e12 | 1.26e12 | 0.811 | 0.092 | 1.571 | 5.138 | 5.203 | 5.435 | 0.816 |
| sfc | 1.87e16 | 7.20e15 | 0.010 | 0.0063 | 0.016 | 5.029 | 5.029 | 5.029 | 0.012 |

By hand at ff, 4kT/R at 343.15 K with R = 4.738e12 ohm behind Cin = 17.463 pF gives 0.576 uVrms a side and 0.814 uVrms for both, against the 0.811 printed. The tees' 1.461e12 ohm gives 1.466 uVrms for both sides, against 1.460. The earlier hand figure of 0.24 uVrms for the stacks (see the note on the pseudo-resistor stacks too short at ff) was low. The held currents are about 0.1 fA at ff and less elsewhere, where the solver's own noise sets them, so `vn_held_uvrms` moves by several percent between runs. The noise_pseudo row reads 0.82 uVrms at fhl against its 1 uVrms budget. The noise row reads 5.43 uVrms at fhl against its 6 uVrms limit.

## Not counted

We checked every element with a terminal on xp or xn. Besides the stacks and the tees there are only the Cin and Cf units and the gates of the OTA's input pair, which have no junction on these nodes. Two other groups of switches sit at zero bias with silent junctions, and both are left out.

| Element | Node | Size at ff and fhl | Why it is left out |
|---|---|---|---|
| cms bridge tees, inner device and charge dummy, both sides | cms | 1.9e-12 S in all (5.3e11 ohm) | Common mode only, so it moves outp and outn together and v(outp, outn) does not see it |
| Power-down clamps | outp, outn | below 1e-16 S each | The outputs are driven by the OTA, and a current there is divided by the loop gain |

## Stack resistance in the ac bench

The ac bench used to derive the stack resistance from the high-pass corner and a fixed 200 fF of Cf. Cf moves with the cap corner (174.6 fF at ff, 227 fF at ss), so `stack_ohm` read 4.17e12 ohm at ff instead of 4.74e12, and the drift estimates were 13 % low there. The bench now takes the resistance from the op as the noise bench does and prints the larger side as `stack_ohm`. `xp_drift_mv` is the larger held current at xp or xn times `stack_ohm`. `cm_drift_mv` is the current held at cms times `sense_ohm`, which is the two sense stacks in parallel, also from the op.

At tt, ff and fhl the op and the corner agree within 2 % once the corner is taken with the simulated Cf. At ss and sfc the corner gives 40 % more. At ss the ac voltages along a stack are also no longer evenly spaced, although its eight elements are biased alike, so we do not trust the ac solution at 4.5e-16 S an element.

| Corner | stack_ohm before | stack_ohm after | xp_drift_mv before | xp_drift_mv after | cm_drift_mv before | cm_drift_mv after |
|---|---|---|---|---|---|---|
| tt | 4.97e14 | 4.88e14 | 1.268 | 1.246 | 1.706 | 1.676 |
| ss | 2.87e16 | 1.79e16 | 17.18 | 10.72 | 14.58 | 9.09 |
| ff | 4.17e12 | 4.74e12 | 0.461 | 0.524 | 0.628 | 0.713 |
| fhl | 4.18e12 | 4.74e12 | 0.675 | 0.765 | 0.811 | 0.920 |
| sfc | 2.68e16 | 1.87e16 | 25.97 | 18.08 | 56.84 | 39.57 |

Note that the stretch row cm_drift now passes at ss (9.09 mV against 10 mV), only because the op's resistance replaces the corner's. The held currents at ss and sfc are below 0.1 fA and are solver noise, so neither figure means much there. Both estimates also leave out the tees, which return part of the held current to vcm. The reset tees are about three times the feedback stacks' conductance and the bridge tees about four times the sense stacks', so a run of seconds would shift xp, xn and cms by a fifth to a quarter of these figures.

Figures here are from `signoff sim signoff/raife.toml noise ac --corner tt,ss,ff,fhl,sfc --samples 0` on the extracted core, before and after each change, and from plain ngspice on the decks of those runs where the text says so.
