# Pseudo-resistor noise left out of .noise

The noise row is ngspice's .noise of the whole front end, referred to the elp electrode and integrated from 1 to 500 Hz. Each feedback stack (eight pfet_01v8 elements between xp and outn, likewise between xn and outp) sits at V_DS = 0. There the kit's pfet makes almost no channel noise, and its junctions make none at all. The stacks' share therefore read 0.0011 uVrms at ff, although each stack is 4.74e12 ohm there and, like any resistor in equilibrium, drives a noise current of 4kT/R into xp. The current that the holds carry at xp and xn, which in a long run flows through the stacks, has shot noise 2qI that the deck did not count either.

## Fix

The noise bench now puts both back as noise current sources across each stack. Each source is a shorted 1 ohm resistor at the run's temperature, and a CCCS carries its noise from outn into xp (or from outp into xn). The CCCS gain is set in .control from the op. A gain of 1/sqrt(R) gives 4kT/R, and sqrt(qI/2kT) gives 2qI. .noise then refers the sources to the input and integrates them as it does every device. The bench prints them as `vn_stack_uvrms` and `vn_held_uvrms`, both sides in quadrature, and both are part of `vn_uvrms` and `vn_pseudo_uvrms`. Each figure is void when a stack element, a hold, the temperature probe or one of the sources is missing.

R is the sum of the eight elements' 1/(gds + gbd) in the op. The source junction of each element is shorted by its well tie, so it does not count. The ac bench derives R from the high-pass corner and 200 fF instead. At tt, ff and fhl the two agree within 2 % once the corner is taken with the simulated Cf (174.6 fF at ff, where 200 fF reads 4.19e12 ohm instead of 4.79e12). At ss and sfc the corner gives 40 % more. At ss the ac voltages along a stack are also no longer evenly spaced, although its eight elements are biased alike, so we do not trust the ac solution at 4.5e-16 S an element. The stacks add about 0.01 uVrms there either way.

A current into xp and the signal through Cin reach the output through the same network. The current is therefore referred to the input as i/(2 pi f Cin) at every frequency, whatever the loop gain, Cf or high-pass corner. An ac run at ff confirmed this to 0.04 % from 0.01 Hz to 1 kHz, through the 0.19 Hz corner. We still let .noise do the transfer and the integral rather than integrate the formula, because Cin moves with the cap corner (17.46 pF at ff) and the sources then see exactly what the other devices see. Note that ngspice refers each 1 Hz step with the gain at its upper end. These 1/f² terms therefore read 0.4 % low at ff, where the gain still rises by 1.7 % across the band.

## Results

| Corner | Stack (ohm) | vn_stack_uvrms | vn_held_uvrms | vn_uvrms before | vn_uvrms after | vn_pseudo_uvrms after |
|---|---|---|---|---|---|---|
| tt | 4.88e14 | 0.066 | 0.010 | 5.033 | 5.034 | 0.066 |
| ss | 1.79e16 | 0.0091 | 0.0043 | 4.985 | 4.985 | 0.010 |
| ff | 4.74e12 | 0.811 | 0.076 | 5.133 | 5.197 | 0.815 |
| fhl | 4.74e12 | 0.811 | 0.092 | 5.138 | 5.203 | 0.816 |
| sfc | 1.87e16 | 0.010 | 0.0063 | 5.029 | 5.029 | 0.012 |

By hand at ff, 4kT/R at 343.15 K with R = 4.738e12 ohm behind Cin = 17.463 pF gives 0.576 uVrms a side and 0.814 uVrms for both, against the 0.811 printed. The earlier hand figure of 0.24 uVrms for both sides (see the note on the pseudo-resistor stacks too short at ff) was low. The held currents are about 0.1 fA at ff and less elsewhere, where the solver's own noise sets them, so `vn_held_uvrms` moves by several percent between runs. The noise_pseudo row now reads 0.82 uVrms at fhl against its 1 uVrms budget.

## Not counted

The inner device of each reset tee also has its junction on xp or xn at zero bias, and the model leaves that noise out in the same way. At ff the junction is 1.5e12 ohm, a third of a stack, and at fhl the device's channel adds to it. It is not in the figure. Counted with two more sources of the same kind, in a run of the noise deck outside the bench, it adds 1.46 uVrms at ff and 1.57 uVrms at fhl (5.40 and 5.43 uVrms in total) and 0.12 uVrms at tt.

Figures here are from `signoff sim signoff/raife.toml noise --corner tt,ss,ff,fhl,sfc --samples 0` on the extracted core, before and after the change, and from plain ngspice on the decks of those runs where the text says so.
