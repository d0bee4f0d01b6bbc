# Zero-current state of the bias generator

Once the vbp, vbpc, vbt and vbcm branches had cascodes on vbnc for mirror accuracy, the op at ss with gmin at 1e-18 came out with vbnc at 0.12 V, vbp at vdda, no current in any branch and iref pushed to its compliance. vbnc was fed only through branches whose own cascodes needed vbnc, so the loop had a second stable state.

A diode from vbn to vbnc did not start it at ss, 0 C, because vbn is held one threshold below vdda by the iref gate and the diode drops a second threshold. The start-up is now an NMOS from vdda to vbnc with its gate on vbp, in series with a device on bias_en so that it draws nothing in power-down. In the dead state vbp is at vdda and the pair lifts vbnc. In operation vbp sits at or below vbnc and the pair is off.

Figures here are from schematic ngspice runs of the blocks in scratch decks that were not kept, with the closed loop that the text names.
