# Bridge charge on cms

Once the bridges opened ahead of amp_rst, the channel charge of the inner bridge device landed on cms. cms carries only about 0.85 pF, so it stepped by 0.74 mV and the CMFB moved the outputs by 2.1 mV to bring it back (tt, nominal, wake with cnt = 0).

A dummy lvt pfet with source and drain on cms and its gate on cm_rst turns on as the bridge turns off and takes the charge back. With a 0.42/0.35 um dummy against a 0.42 um bridge the correction overshot to +0.8 mV, so the bridge devices were widened to 0.55 um, which leaves 0.2 mV at tt. These sizes were set in plain ngspice runs of the wake deck at tt with the nodes of interest saved, which were not kept.
