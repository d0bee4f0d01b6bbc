# Operating points reached by the transient fallback

When Newton, gmin stepping and source stepping all fail, ngspice 45 runs a short transient and takes its end as the operating point. The log says so only in two notes. At the fs corner the op of the stb bench took that route, left xp 682 mV off vcm and found no CM crossover, and the bench still printed figures.

Every deck now deselects that fallback with `optran 1 1 1 0 10u 0` at the top of its control section. An op that Newton cannot reach then ends in an ngspice error, and the sign-off command voids the run. A scratch deck with a current source into a capacitor was run through `signoff sim` to see it voided.

Two benches needed help once the fallback was gone. The core gain bench stalled in source stepping near zero supply at ss, 0 C, and now starts Newton from a nodeset at vcm on the inputs, outputs and cms. The start-up bench held vcm at 0.85 V while its supplies started at zero, which no stepping could solve; its vcm now ramps with the supply.
