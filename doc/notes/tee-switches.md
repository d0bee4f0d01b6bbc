# Switches conducting from a high output in the run state

The single lvt pfet switches (reset and bridges) had their n-well on vcm and their gate at vdda when open. At ff, 70 C and 1.62 V a high output sits 0.35 V above that well and the gate is only about 0.5 V beyond the output, so the open switch conducted from the output into xp, xn and cms. During the THD tone the output common mode walked from 0.85 V to 0.72 V in 15 ms, with a step at every output peak, and THD reached 1.52 % (thd bench on the schematic of the first cut at ff, 70 C, 1.62 V). With the tees the same case, now corner fhl, gives 0.198 % on the extracted core.

Every reset switch and bridge is now a tee. Two lvt pfets in series share the n-well on vcm, and an nfet parks the tee node at vcm whenever the switch is open. What the outer device passes from a high output flows into vcm, and the inner device sees a few microvolts across it. Its junction on xp, xn or cms stays near 0 V, which keeps the earlier reason for the well on vcm (see the note on switch junction leakage).

An earlier tee, with the inner device in a p-well over deep n-well, would not reach an operating point in ngspice (see the note on the input network switches). These tees use no deep n-well. The parking nfet sits in the substrate on the tee node, where its junction leakage only loads vcm.
