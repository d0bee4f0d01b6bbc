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
       project row ``tail_margin`` at least 50 mV. See RESULTS_TAIL.
   * - DR2
     - A transistor pair sensing the outputs directly is off over part of a 1.4 Vpp cycle at
       ss, 0 C, 1.62 V, and the output common mode moves.
     - serious
     - Passive sensing: one unit capacitor from each output to cms, a pseudo-resistor stack
       beside each, and one CMFB pair comparing cms with vcm.
     - ``thd`` prints ``cm_err_mv``, project row ``thd_cm_error`` at most 10 mV at every corner.
       ``stb`` prints ``pm_cm_deg``. See RESULTS_CM.
   * - DR3
     - A single small top source on vcmfb is either too noisy or loads vcmfb with a CM pole
       below the crossover.
     - serious
     - Each top source is split: four 2/8 units on vbp (1.2 uA) and two 1/4 units on vcmfb
       (0.3 uA).
     - ``noise`` prints ``vn_top_uvrms`` at every corner and ``stb`` prints ``pm_cm_deg``.
       See RESULTS_TOP.
   * - DR4
     - The pseudo-resistors move by decades with temperature and fall below gmin.
     - serious
     - Plain stacks of three back-to-back pfet_01v8 pairs, gmin 1e-18 in every run.
     - ``ac`` prints ``hp_hz`` at every corner, ``noise`` prints ``vn_pseudo_uvrms``, ``thd``
       runs at ff, and ``gmin`` reruns the op and the corner at gmin 1e-20. See RESULTS_GMIN.
   * - DR5
     - With the CM sense inside the core no pin carries the CM loop alone.
     - serious
     - The CM loop leaves the core at outp and outn and returns at the pin cms.
     - ``stb`` breaks the DM loop at xp and xn and the CM loop at cms. See RESULTS_STB.
   * - DR6
     - Two non-dominant CM poles three times above the crossover leave 53 degrees.
     - moderate
     - The vcmfb node is a diode load (near 10 MHz) and the CM crossover sits near 0.6 MHz.
     - ``stb`` row ``pm_cm`` at least 55 degrees at every corner. See RESULTS_STB.
   * - DR7
     - In an op the sequencer's latches have no state, so op-based decks could measure a
       half-reset amplifier.
     - serious
     - ``ac``, ``noise``, ``stb`` and ``cmrr`` instantiate raife_input and raife_core with
       bias_en and amp_rst driven by the bench.
     - ``ac`` and ``noise`` print ``ctl_err_mv`` and ``xp_err_mv``, project rows at most
       50 mV. The planted fault that ties amp_rst high is not built yet and is listed as
       pending.
   * - DR8
     - cnt = 0 released reset 1 us after bias_en, before the outputs settled.
     - moderate
     - Power-down clamps, and a fixed bias-settling wait ahead of the programmed count (see C1).
     - ``wake`` at cnt = 0 and 15 at every corner, ``top`` at cnt = 0. See RESULTS_WAKE.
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
     - Minimum-size lvt transmission gates bridge cms to each output while amp_rst is high.
     - Every transient deck ramps the supplies and vcm from zero with en low, which is the
       failing case. ``wake`` must end inside both bands.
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
     - Project row ``fold_margin``, at least 50 mV at every corner. See RESULTS_FOLD.
   * - C5
     - A fixed gate bias on the pseudo-resistors distorts at full swing, and no port carries it.
     - serious
     - Plain symmetric stacks with no gate bias. The 1e14 ohm upper bound is dropped.
     - ``thd`` at every corner, ``ac`` prints ``hp_hz``.
