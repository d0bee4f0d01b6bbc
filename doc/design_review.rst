Raife design review
===================

The plan was reviewed before any circuit existed, and a second review of the plan followed
later. Each finding below names the failing case, how bad it was, what was changed, and the test
or run that now covers it. Unless a row says otherwise, its figures are from the extracted core
in one whole ``signoff run signoff/raife.toml`` at tt, ss, ff and fhl, on the same sources as the
README's results. A row whose run has not been done, or whose result is missing, says so.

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
       project row ``tail_margin`` at least 50 mV. Met: 385, 76, 721 and 361 mV at tt, ss, ff
       and fhl.
   * - DR2
     - A transistor pair sensing the outputs directly is off over part of a 1.4 Vpp cycle at
       ss, 0 C, 1.62 V, and the output common mode moves.
     - serious
     - Passive sensing: one unit capacitor from each output to cms, a pseudo-resistor stack
       beside each, and one CMFB pair comparing cms with vcm.
     - ``thd`` prints ``cm_err_mv``, project row ``thd_cm_error`` at most 10 mV at every corner.
       Met: 0.18, 1.84, 0.22 and 0.94 mV at tt, ss, ff and fhl. ``pm_cm_deg`` is 72.9 to 73.3
       degrees.
   * - DR3
     - A single small top source on vcmfb is either too noisy or loads vcmfb with a CM pole
       below the crossover.
     - serious
     - Each top source is split between units on vbp and small units on vcmfb. Since R3 the
       split is two 2/8 units on vbp (0.6 uA) and six 1/4 units on vcmfb (0.9 uA).
     - ``noise`` at every corner and ``stb`` row ``pm_cm``. The total is 4.92 to 5.07 uVrms
       against the limit of 6. The top sources' own share can no longer be printed, because the
       extracted core's devices are renumbered. In schematic runs of the earlier noise deck it
       was 2.14 uVrms at tt and 2.28 at ff with this split, over its 1 uVrms budget.
   * - DR4
     - The pseudo-resistors move by decades with temperature and fall below gmin.
     - serious
     - Plain stacks of four back-to-back pfet_01v8 pairs, 4.2e12 ohm at ff, 70 C. Every run
       now uses gmin 1e-19 (note on gmin at the cold corners).
     - ``ac`` prints ``hp_hz`` at every corner, ``noise`` prints ``vn_pseudo_uvrms``, ``thd``
       runs at ff and fhl, and ``gmin`` reruns the op and the corner at gmin 1e-21. hp_hz is
       1.6e-3, 2.8e-5, 0.19 and 0.19 Hz at tt, ss, ff and fhl, the stacks add 0.0011 uVrms in
       .noise (a plain resistor of the same value would add about 0.24 uVrms, by hand), THD at
       fhl is 0.198 %, and gmin moves hp_hz by at most 0.40 % (ss) and v(xp) by less than
       0.001 %.
   * - DR5
     - With the CM sense inside the core no pin carries the CM loop alone.
     - serious
     - The CM loop leaves the core at outp and outn and returns at the pin cms.
     - ``stb`` breaks the DM loop at xp and xn and the CM loop at cms. On the extracted core
       pm_dm is 90.2 to 90.3 degrees and pm_cm 72.9 to 73.3 degrees.
   * - DR6
     - Two non-dominant CM poles three times above the crossover leave 53 degrees.
     - moderate
     - The vcmfb node is a diode load, and two units from cms to vss keep the CM crossover
       several times below its pole (see R3).
     - ``stb`` row ``pm_cm`` at least 55 degrees at every corner. Met, 72.9 degrees or more,
       with the CM crossover at 0.72 to 0.75 MHz on the extracted core.
   * - DR7
     - In an op the sequencer's latches have no state, so op-based decks could measure a
       half-reset amplifier.
     - serious
     - ``ac``, ``noise``, ``stb`` and ``cmrr`` instantiate raife_input and raife_core with
       bias_en and amp_rst driven by the bench.
     - ``ac``, ``noise``, ``stb`` and ``cmrr`` print ``xp_err_mv`` and the first three also
       ``ctl_err_mv`` (bias_en, amp_rst and cm_rst), project rows at most 50 mV. xp sits within
       2.1 mV of vcm at every corner and within 8.0 mV in every mismatch sample. The planted
       fault ``reset_polarity`` (tests/faults/reset_polarity.patch) closes the reset switches in
       the run state and fails the gain row.
   * - DR8
     - cnt = 0 released reset 1 us after bias_en, before the outputs settled.
     - moderate
     - Power-down clamps, and a fixed bias-settling wait ahead of the programmed count (see C1).
     - ``wake`` at cnt = 0 and 15 at every corner, ``top`` at cnt = 0. wake_us is 43.7 us at
       cnt = 0 and 58.7 us at cnt = 15 at tt, ss, ff and fhl, and top gives 39.87 to 39.91 dB.
   * - DR9
     - A wake time taken on first entry into the bands reads settling inside reset.
     - moderate
     - ``wake_us`` is measured from the en edge to the last entry into both bands, never
       before amp_rst falls, and no figure is printed if amp_rst never falls (see C3).
     - ``benches/wake.py`` and its tests. The planted sequencer fault ``cm_release_late``
       (tests/faults/cm_release_late.patch) releases cm_rst one cycle late and fails the
       sequencer bench row ``seq_failures``.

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
     - ``wake`` at cnt = 0 and 15, and with 10 fixed mismatch seeds a count at tt (see R1).
   * - C2
     - Nothing resets cms, so the output common mode can sit 80 mV off for seconds after a
       power-up with en low.
     - serious
     - Bridges tie cms to each output while cm_rst is high, which includes all of power-down
       and the first 33 + cnt cycles of bias (see R1). cms therefore cannot be left low by a
       long power-down.
     - Every transient deck ramps the supplies and vcm from zero with en low. In the wake run at
       the first cut at ss cms equalled the outputs from 5 us on, and ``wake`` ends inside both
       bands at every corner. A separate start with cms 80 mV low was not run, because the bridges close it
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
     - Project row ``fold_margin``, at least 50 mV at every corner. Met on the extracted core:
       102, 128, 76 and 76 mV at tt, ss, ff and fhl. V_DS,sat comes from bench copies of a sink
       held at the core's own gate and drain voltages, because extraction renumbers devices.
   * - C5
     - A fixed gate bias on the pseudo-resistors distorts at full swing, and no port carries it.
     - serious
     - Plain symmetric stacks with no gate bias. The 1e14 ohm upper bound is dropped.
     - ``thd`` at every corner (THD at most 0.198 %, at fhl), ``ac`` prints ``hp_hz``.

Repairs after the first cut
---------------------------

The first cut was then run where a real part lives: with fixed mismatch seeds, and at the
crossings of the supply and temperature ranges. These are the failing cases found there, each
reproduced on the landed sources with ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Wake with mismatch at tt, cnt = 0: 5 of 6 seeds ended 26 to 57 mV off in the differential
       output. The cms bridges joined outp and outn in reset, so the OTA had a gain of about 2
       and stored no offset on Cin.
     - serious
     - The bridges get their own control, cm_rst, which the sequencer drops 8 cycles before
       amp_rst. Each switch is a tee, and a charge dummy on cms takes back the bridge's channel
       charge (notes on reset offset storage and bridge charge).
     - Project rows ``wake_seeds``, ``wake_seeds_dm`` and ``wake_seeds_cm``: wake at cnt = 0
       and 15 with 10 fixed seeds at tt and sfc, every seed within 10 mV. See the README for the
       extracted figures. ``make wake-mismatch`` runs 30 seeds at ss (doc/crossings.md).
   * - R2
     - THD at ff, 70 C, 1.62 V was 1.52 % with a 126 mV CM error: the single lvt switches
       conducted from a high output into xp, xn and cms.
     - serious
     - Tee switches whose middle node an nfet parks at vcm while they are open (note on tee
       switches).
     - The crossing is now corner ``fhl`` of ``signoff/raife.toml``, so every row runs there.
       Schematic THD 0.196 %, 1.469 Vpp, CM error 0.95 mV.
   * - R3
     - The output CM missed its band with mismatch: 13.1 mV in one wake seed, xp up to 21 mV
       from vcm over 30 cmrr seeds. The CMFB moved only about 4 uS per side.
     - serious
     - Small top sources carry 0.9 of the 1.5 uA (about 13 uS per side), a larger CMFB pair, and
       two units from cms to vss that keep pm_cm near 75 degrees. The loop went stronger, and its
       crossover was brought back to 0.75 to 0.9 MHz by the divider (note on CMFB authority).
     - ``cmrr_inputs`` over 30 seeds and ``wake_seeds_cm`` over 10 seeds a count, ``stb`` row
       ``pm_cm`` at every corner.
   * - R4
     - At fs the op of ``stb`` failed, ngspice fell back to a transient op, and the bench printed
       figures from it.
     - moderate
     - Every deck deselects the transient fallback (``optran 1 1 1 0 10u 0``), so a failed op is
       an ngspice error and voids the run. ``stb`` and the core gain bench start Newton from a
       nodeset at vcm, because their stepping failed at ss, 0 C with 1.98 V and with 1.62 V
       (note on the transient op fallback).
     - Every op bench at tt, ss, ff and fhl in CI, and at shc, ss with low RC, ff with high RC,
       fs and sf in ``make crossings``.
   * - R5
     - The THD tone gave 1.416 to 1.424 Vpp, so 0.1 dB of gain loss would have failed the swing
       row.
     - moderate
     - A 15 mVpp tone, 1.47 Vpp or more at every corner. ``make thd-sweep`` records THD against
       swing at ss and at fhl.
     - ``thd`` at every corner; sweep results in doc/crossings.md.
   * - R6
     - The bias generator's start-up was shown only inside the wake runs, although it has a
       zero-current state.
     - moderate
     - A ``startup`` bench: supplies ramped in 2 us and in 1 ms, then bias_en off for 40 us and
       for 1 us.
     - Rows ``startup`` (settled within 20 us), ``startup_iref`` and ``startup_iref_slow`` (iref
       within 10 % of 1.5 uA) at every corner.

Review of the changed plan
--------------------------

R1 changed a port of the sequencer and of the input network, so the changed plan was reviewed
again by a reviewer who had not worked on it, with the specification, the plan, the change and
the sources. The reviewer found no fault in the change itself. It worked the sequence through an
Icarus bench of the RTL (both counts, en dropped at 60 cycle offsets, the clock stopped in the
window, rst_n pulsed), ran stb, noise, cmrr with 30 seeds at three corners, THD at ff, 70 C,
1.62 V, wake at three corners and power-down, and reported two faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - F1
     - ``startup`` at ff could not give its figure. With a 1 us maximum step the trapezoidal rule
       made the sampled iref alternate between 1.29 and 1.71 uA, and no row read the bench.
     - moderate
     - Gear integration in the start-up deck, and three rows on its figures.
     - ``startup`` at every corner.
   * - F2
     - At ss, 0 C, 1.62 V the iref pass gate (nfet_01v8, 2/0.5) had 0.83 V of gate drive
       against 0.83 V of threshold, so the pin rose to 1.46 V and the bias ran 8.5 % low. The
       fault predates the change.
     - moderate
     - The pass gate is an nfet_01v8_lvt of the same size (note on the iref gate).
     - ``startup_iref`` and ``startup_iref_slow``, within 10 % of 1.5 uA at every corner.

The reviewer also noted that once the CM sense switches open, any CM error still present is held
at about 1.6 to 2.1 times its size for as long as the pseudo-resistors take, which is hours at
ss. The bias-start dip has settled with about 8 us to spare at ss before they open. The
``wake_seeds_cm`` row and the nominal wake rows at every corner cover it.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - L1
     - The extracted core's output CM sat 10 mV below vcm at every corner (0.33 mV on the
       schematic at tt). The CMFB tail was drawn as two 3/8 um fingers against a one-finger
       6/8 um diode in the bias, which LVS merges but which carried 10 % less current.
     - serious
     - One finger for the CMFB tail, and nf=2 in the schematic for the CMFB pair as drawn
       (note on mirror finger geometry).
     - ``tests/test_layout_fingers.py`` compares every device class's finger size and count
       between the schematic and the extracted core. ``ac`` on the extracted core gives xp
       0.33 mV from vcm at tt.

Benches, model and flow
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - B1
     - The noise bench integrated from 1 to 446.7 Hz, because a sweep by decades ends on its
       last point below 500 Hz, so the noise row read 11 % of the band short.
     - serious
     - A linear sweep of 1 Hz steps to 500 Hz, in the noise bench and in the model bench's
       noise run (note on the noise band).
     - ``tests/test_measures_noise.py`` integrates a stand-in resistor of known noise over the
       band. ``noise`` at tt moved from 4.96 to 5.03 uVrms (``signoff sim
       signoff/raife.toml noise --corner tt`` before and after, extracted core).
   * - B2
     - Three measures inside the decks printed a figure on bad input: a missing or negative
       noise share, a loop with its sign reversed (231.9 deg of margin), a negative v(xp) in
       the gmin shift.
     - moderate
     - Each now prints nothing in that case (note on the deck measures). A device outside the
       named pseudo-resistors with negative noise is still not caught.
     - ``tests/test_measures_*.py``, one known answer and one bad input a measure. The open
       case is an expected failure, listed in ``signoff/pending``.
   * - B3
     - The flow's constraints gave the clock pin the benches' 5 ns edge, beyond the 1.5 ns
       max_transition of every kit cell, and the flow counted one max slew violation.
     - moderate
     - The clock pin asks for edges of at most 1.2 ns, and the flow is timed there (note on
       the clock edge). The benches keep 5 ns edges.
     - ``flow`` (``signoff sim signoff/raife.toml seq flow --corner tt``): 0 violations,
       worst slack 0.64 ns slow and 0.17 ns fast.

Margin at the ends of the ranges
--------------------------------

The specification was signed off at tt, ss, ff and fhl. Runs on copies of those sources with
the extracted core then looked for what a real part still lacks: sf and fs at the cold end and
low supply, the common-mode loop's DC gain, the wake figure's meaning, the pseudo-resistors'
noise and the time that CI takes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R7
     - At sf, 0 C, 1.62 V the lvt pair needed 0.64 V of V_SG, so with the input common mode at
       0.85 V the tail had 29 mV above V_SD,sat, the input CM range ended 23 mV above vcm, the
       tail ran 2 % short and the worst of 30 CMRR seeds was 50.4 dB (one op did not converge).
     - serious
     - The output common-mode reference is 0.8 V (note on the input headroom at sf, 0 C). sf
       at 0 C and 1.62 V is the fifth corner, sfc, of both configurations.
     - Every row at sfc in CI. ``tail_margin`` 71.7 mV at sfc and 123 mV at ss (434, 770 and 410 mV at tt, ff and fhl). Project row ``cmrr_cold``, 30 seeds
       at sfc: worst 61.2 dB (69.4 dB over the 30 seeds at tt), every op converged.
   * - R8
     - The CMFB's diode-loaded pair gives the CM loop about 13 uS of DC gain a side, so 100 nA
       of current error leaves about 8 mV. A matched part ended the wake 7.9 mV from vcm at
       sfc, and seed 8 of 10 ended at -12.1 mV.
     - serious
     - Partly mended. The headroom fix of R7 removed the tail's shortfall, the largest static
       error. Three ways of adding DC gain were tried and none is in the design (note on DC gain
       in the CM loop): an integrating path wound up and rang in reset, where the outputs carry
       Cin, and larger mirror units did not narrow the seeds' spread.
     - Project row ``cm_static`` (matched part, within 3 mV at every corner): met, 0.31, 0.09, 0.65, -0.26 and -1.95 mV at tt, ss, ff, fhl and sfc, and -0.43 to 0.95 mV at the ten crossings.
       ``wake_seeds_cm`` (10 mV): met, -4.33 to 7.31 mV at tt and -6.33 to 4.80 mV at sfc. ``wake_seeds_cm_half`` (5 mV) is missed and
       stands in signoff/pending. ``make wake-mismatch``: 30 seeds at ss and sfc at both counts, every run inside 10 mV (-9.15 to 7.07 mV), 19 of 120 outside 5 mV.
   * - R9
     - ``wake.py`` floored the wake at the amp_rst release, so every corner read 43.70 and
       58.70 us and no figure showed the analog settling.
     - serious
     - The wake bench also prints ``cm_settle_us`` (CM band entry from bias_en, no floor),
       ``dm_settle_us`` (DM band entry from the release) and ``cm_margin_cycles`` (CM band
       entry to the fall of cm_rst, in clock cycles). ``wake_us`` is unchanged for the locked
       row.
     - ``tests/test_wake.py`` on records with known answers. Rows ``wake_cm_margin`` (at least
       10 cycles at every corner) and ``wake_cm_margin_seeds`` (every seed at tt and sfc):
       met, 15.9 to 19.8 cycles at cnt = 0 over the five corners (the CM enters its band 13.1 to 17.1 us after bias_en) and 16.4 to 22.0 cycles over the seeds.
   * - R10
     - The noise figure left out the pseudo-resistors' thermal noise and the held currents' shot
       noise, because the kit's pfet makes almost none at V_DS = 0.
     - moderate
     - The noise bench adds 4kT/R of each feedback stack and 2qI of the held currents as current
       sources from the op, and the reset tees' junctions on xp and xn the same way (note on the
       pseudo-resistor noise). The ac bench takes the stack resistance from the op as well.
     - ``tests/test_measures_noise.py`` and ``tests/test_measures_ac.py`` with known resistors
       and capacitors. ``noise`` at the five corners is 4.92 to 5.40 uVrms, and 5.43 uVrms at the worst crossing (fshl).
   * - R11
     - A clean-clone CI run took 30 min 48 s and 226 CPU minutes at four corners. Most of it
       was wake runs of about 4 minutes each, spent on clock edges.
     - moderate
     - The bench clock has fine steps only where the sequencer latches and stops after the
       count, the analog settling runs with steps of up to 1 us, and each deck saves only what
       it measures (note on the wake bench time).
     - A clean-clone CI run with sfc as its fifth corner took 16 min 45 s wall and 120 CPU minutes on 8 cores (``CI=true bash .ci/run``, 320 tests passed and 1 expected failure).
