Raife design review
===================

The plan was reviewed before any circuit existed, and a second review of the plan followed
later. Each finding below names the failing case, how bad it was, what was changed, and the test
or run that now covers it. Figures are from schematic runs of ``signoff sim`` or of the whole
``signoff run``, as the last column says. A row whose run has not been done, or whose result is
missing, says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - A pfet_01v8 input pair at 3 uA needs about 1 V of V_SG, which leaves the tail no V_SD
       with the common mode at 0.85 V.
     - serious
     - Input pair in pfet_01v8_lvt with its n-well on the common source.
     - ``ac`` prints ``tail_margin_mv`` (V_SD minus V_SD,sat of the tail) at every corner,
       project row ``tail_margin`` at least 50 mV. Met: 381, 84 and 716 mV at tt, ss and ff.
   * - DR2
     - A transistor pair sensing the outputs directly is off over part of a 1.4 Vpp cycle at
       ss, 0 C, 1.62 V, and the output common mode moves.
     - serious
     - Passive sensing: one unit capacitor from each output to cms, a pseudo-resistor stack
       beside each, and one CMFB pair comparing cms with vcm.
     - ``thd`` prints ``cm_err_mv``, project row ``thd_cm_error`` at most 10 mV at every corner.
       Met: 3.6, 0.7 and 3.6 mV at tt, ss and ff. ``pm_cm_deg`` is 84.5 to 84.7 degrees.
   * - DR3
     - A single small top source on vcmfb is either too noisy or loads vcmfb with a CM pole
       below the crossover.
     - serious
     - Each top source is split: four 2/8 units on vbp (1.2 uA) and two 1/4 units on vcmfb
       (0.3 uA).
     - ``noise`` prints ``vn_top_uvrms`` at every corner and ``stb`` prints ``pm_cm_deg``.
       The top sources give 1.84 to 1.99 uVrms, over their 1 uVrms budget (stretch row
       ``noise_top``), and the total is 4.72 to 4.79 uVrms against the limit of 6.
   * - DR4
     - The pseudo-resistors move by decades with temperature and fall below gmin.
     - serious
     - Plain stacks of four back-to-back pfet_01v8 pairs, 4.2e12 ohm at ff, 70 C, gmin 1e-18
       in every run.
     - ``ac`` prints ``hp_hz`` at every corner, ``noise`` prints ``vn_pseudo_uvrms``, ``thd``
       runs at ff, and ``gmin`` reruns the op and the corner at gmin 1e-20. hp_hz is 1.6e-3,
       2.8e-5 and 0.19 Hz at tt, ss and ff, the stacks add 0.0011 uVrms in .noise (a plain resistor of the same value would add about 0.24 uVrms, by hand), THD at ff is
       0.083 %, and gmin moves hp_hz by at most 0.12 % and v(xp) by less than 0.001 %.
   * - DR5
     - With the CM sense inside the core no pin carries the CM loop alone.
     - serious
     - The CM loop leaves the core at outp and outn and returns at the pin cms.
     - ``stb`` breaks the DM loop at xp and xn and the CM loop at cms. pm_dm is 90.4 to 90.6
       degrees and pm_cm 84.5 to 84.7 degrees on the schematic. The extracted core is not
       drawn yet.
   * - DR6
     - Two non-dominant CM poles three times above the crossover leave 53 degrees.
     - moderate
     - The vcmfb node is a diode load (near 10 MHz) and the CM crossover sits near 0.6 MHz.
     - ``stb`` row ``pm_cm`` at least 55 degrees at every corner. Met, 84.5 degrees or more,
       with the CM crossover at 560 to 600 kHz.
   * - DR7
     - In an op the sequencer's latches have no state, so op-based decks could measure a
       half-reset amplifier.
     - serious
     - ``ac``, ``noise``, ``stb`` and ``cmrr`` instantiate raife_input and raife_core with
       bias_en and amp_rst driven by the bench.
     - ``ac``, ``noise``, ``stb`` and ``cmrr`` print ``xp_err_mv`` and the first three also
       ``ctl_err_mv``, project rows at most 50 mV. xp sits within 5 mV of vcm at every
       corner and within 21 mV in every mismatch sample. The planted fault that ties amp_rst
       high is not built yet and is listed as pending.
   * - DR8
     - cnt = 0 released reset 1 us after bias_en, before the outputs settled.
     - moderate
     - Power-down clamps, and a fixed bias-settling wait ahead of the programmed count (see C1).
     - ``wake`` at cnt = 0 and 15 at every corner, ``top`` at cnt = 0. wake_us is 43.7 us at
       cnt = 0 and 58.7 us at cnt = 15 at tt, ss and ff, and top gives 39.87 to 39.91 dB.
   * - DR9
     - A wake time taken on first entry into the bands reads settling inside reset.
     - moderate
     - ``wake_us`` is measured from the en edge to the last entry into both bands, never
       before amp_rst falls, and no figure is printed if amp_rst never falls (see C3).
     - ``benches/wake.py`` and its tests. The planted fault that holds amp_rst high is not built
       yet and is listed as pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1
     - At cnt = 0 the bias start and the offset storage share 1 us, so part of the OTA offset
       is released with gain 121 and decays over seconds.
     - serious
     - The sequencer holds reset for a fixed wait of 40 cycles ahead of the cnt + 1
       programmed cycles. Schematic wake runs showed that 16 cycles, the first proposal, do not
       let the output common mode recover from the dip at bias start.
     - ``wake`` at cnt = 0 and 15. The run with fixed mismatch seeds is not built yet and is
       listed as pending.
   * - C2
     - Nothing resets cms, so the output common mode can sit 80 mV off for seconds after a
       power-up with en low.
     - serious
     - Minimum lvt pfets, with their n-well on vcm, bridge cms to each output while amp_rst
       is high, which includes all of power-down. cms therefore cannot be left low by a long
       power-down.
     - Every transient deck ramps the supplies and vcm from zero with en low. In the wake run at
       ss cms equals the outputs from 5 us on, and ``wake`` ends inside both bands at every
       corner. A separate start with cms 80 mV low was not run, because the bridges close it
       within the first microseconds of power-down.
   * - C3
     - A wake time taken as the last exit from the band passes an output that never settles.
     - serious
     - ``benches/wake.py`` takes the last entry into both bands, never before amp_rst falls,
       and fails if either quantity is outside its band at the end or the record is shorter
       than 200 us.
     - ``tests/test_wake.py``.
   * - C4
     - No bench measured the 50 mV folding-node margin of the wide-swing bias.
     - moderate
     - ``ac`` prints ``fold_margin_mv``, V_DS minus V_DS,sat of both folding sinks.
     - Project row ``fold_margin``, at least 50 mV at every corner. Met: 102, 123 and 76 mV at
       tt, ss and ff.
   * - C5
     - A fixed gate bias on the pseudo-resistors distorts at full swing, and no port carries it.
     - serious
     - Plain symmetric stacks with no gate bias. The 1e14 ohm upper bound is dropped.
     - ``thd`` at every corner (THD at most 0.083 %), ``ac`` prints ``hp_hz``.
