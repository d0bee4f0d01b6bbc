# Switch junctions leaking into xp and cms

The first reset and bridge switches were lvt transmission gates. In the ac op at ff, 70 C the holds on xp and cms carried 101 fA and 123 fA. Nearly all of it was the nfet's drain junction to the substrate (74 fA for each minimum bridge device, 118 fA for each reset device), and the pfet's junction to its n-well at vdda returned only a sixth of it. Within a second or two of running, that current flows through the 4e12 ohm stacks instead, and xp would move 0.42 V and the output common mode 0.26 V. The thd run at ff showed the start of it. The output common mode rose by 0.35 mV a millisecond and left the 10 mV band after 15 ms.

The reset and bridge switches are now single pfet_01v8_lvt devices whose n-well is tied to vcm. The junction on xp, xn or cms then sits within a few mV of zero, and the n-well's own junction leaks from vcm, which is a driven pin. With the body at the source potential the device has no body effect, so it conducts well enough at ss, 0 C with its gate at 0 V. The holds now carry 3.5 fA at ff. The ac bench prints this current and the DC shift that it gives through the stacks (`xp_drift_mv`, `cm_drift_mv`, 15 mV and 6 mV at ff). At tt and ss the held currents are below 0.1 fA and change by a factor of ten between ngspice's two matrix solvers, so they are solver noise there. That is why the two rows that compare these shifts with 50 mV and 10 mV are stretch rows, printed but not gating.

In the run state the switch's other junction sits on an output and is forward biased by up to 0.35 V at the top of the swing. That draws a few pA at ff, 70 C from the OTA output into vcm, which the outputs drive easily.

Figures here are from schematic runs of the named bench and corner, with `signoff sim` or plain ngspice on the same decks.

The single pfets later gave way to tees with the same well on vcm (see the note on tee switches), which keep the junction on xp, xn and cms near 0 V in the same way.
