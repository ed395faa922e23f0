Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it, and again by a second reading of the plan. Each row below is a failing
case that was shown against the plan, with the fix taken into the design and
the test or run of this project that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 20 MHz and 1 V peak with the Q = 30 coil, the coil's 0.48 us
       envelope pole, the low-pass and the 2 us high-pass leave the edge into
       chip 5 (after a single high chip) only 12 to 15 mV past vref, against
       a threshold of up to 15 mV.
     - Breaks decode at every corner with hysteresis in the upper half of
       its row.
     - Hysteresis is designed to 9 to 13 mV over corners, so half of it plus
       the offset stays at 9 mV or less. The followers sit in an isolated
       p-well, which raises the step gain to 0.9.
     - ``system`` at every corner, printing ``hp_edge_mv`` beside
       ``chip_errors``, and ``system_forced`` with the trim forced 3 or 4
       steps off null (row D2 below). The model sweep (``make sweeps``,
       doc/sweeps.rst) gives chip errors against hysteresis and the offset
       left after trim at every corner: at ss_hot one chip in 64 is lost
       with 10 to 12 mV of hysteresis and none with 8 mV, and 1 mV of
       offset either way already costs chips there.
   * - R2
     - During the search the first stage has diode loads only, so the
       second-stage offset is trimmed out at low gain and comes back when
       hysteresis is enabled.
     - Breaks the offset row.
     - A cross-coupled segment at about 0.85 of the diode strength is on
       while hold is high, which raises the search gain.
     - ``offset`` bench, printing ``nohyst_mv`` beside ``after_abs_mv`` for
       each sample.
   * - R3
     - The LSB is the DAC step over the pair's gm and moves 1.4 to 1.5 times
       from -40 to 85 C. With code 16 half a step off zero and 3 mV of
       untrimmed sigma, either the trim range misses 4 sigma at ss_cold or
       the offset sum passes 3 mV hot.
     - Breaks trim coverage or the offset row.
     - LSB of 1.0 mV or less hot and 0.65 mV or more at ss_cold, untrimmed
       sigma of 2.4 mV or less, and a fixed one-unit sink that centres code
       16.
     - ``trim`` bench printing ``lsb_mv`` at every corner, ``offset`` bench,
       and the goal ``trim_cover_sigma``.
   * - R4
     - A preset of "result + 3" at the end of the search gives too little
       drive to flip a comparator that sits low while hysteresis closes, and
       wraps for results 29 to 31. The idle-high first chip then reads low.
     - Breaks decode in about half the runs.
     - The search pushes to code 31 with hysteresis off, closes hysteresis
       with the code held, then releases to the result.
     - ``make test-logic`` (cases ending on an odd result, on results 0 and
       29 to 31, and with comp_out held low or high), and ``system`` at
       every corner.
   * - R5
     - At 5.5 V on the pads and 1.98 V, one MIM unit from pad to a1 would see
       5.3 to 5.7 V, above the kit's 5 V rating.
     - Device outside its rating.
     - The pad capacitor is two units in series with a DC path for their
       middle node, and the ratio is kept with three units to ground.
     - ``overdrive`` bench, printing ``mim_max_v`` against the project's
       own row ``mim_rating`` (5.0 V at most).
   * - R6
     - At 5 V, 20 MHz and ff_hot, a single low-pass section leaves 1.3 to
       2.2 mV of carrier ripple at hp, near the hysteresis band.
     - Loses margin.
     - Two low-pass sections of about 75 ns each.
     - ``edge`` bench, printing ``ripple_mv``.
   * - R7
     - The 40 MHz whole-circuit run covers twice the carrier periods, and the
       offset samples would run at every corner.
     - CI past 30 minutes.
     - The offset deck has no carrier and a bench clock straight into the
       logic, and mismatch runs only at tt.
     - The bench times that ``.ci/run`` prints.
   * - C1
     - With the supply up and reset released before the carrier arrives,
       the self-biased squarer rests at its trip point and can turn noise
       into clock edges. The search then steps before the comparator
       settles and keeps a wrong code for good.
     - Breaks decode after a late carrier.
     - The squarer has input hysteresis above its noise and well below the
       143 mV carrier at a1, so clk stays still without a carrier.
     - ``clock_late`` bench, printing ``idle_edges`` with seeded noise at the
       squarer input.

Review of the first landed circuit
----------------------------------

The landed schematic was read again with its waveforms, and some of its
decks were run at other settings. These rows were found there and are
covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``hyst`` ramped at 10 mV/us, where about half of the 9.4 to 12.4 mV
       was comparator delay. At 1 mV/us the same circuit gave 4.3 to
       6.0 mV, and DC sweeps 2.5 to 3.8 mV.
     - The hysteresis row was met only by the ramp rate.
     - Hysteresis is measured at 0.1 mV/us and again at half that rate,
       and the cross-coupled loads are 1.22 times the diode loads, for 8.9
       to 12.2 mV over the locked corners on the extracted core.
     - ``hyst`` at every corner, printing ``hysteresis_mv`` and
       ``rate_change_mv``. The fs crossing at 85 C gives 7.1 mV
       (doc/crossings.rst).
   * - D2
     - In ``system`` at ss_hot the weakest hp excursion was 9.9 mV, about
       one hysteresis wide, so little was left for the offset that the
       specification allows after trim.
     - Decode at 1 V can fail with 3 mV of offset.
     - Budget: the weakest excursion is at least half the static
       hysteresis plus 6 mV at every corner. Two high-pass units and a
       smaller input pair raise the excursion, and the hysteresis sits just
       above its floor at ff_hot. The passive high-pass missed it (9.7 to
       11.0 mV against 12.1 mV). With the gain of row G2 the budget is
       twice half the static hysteresis plus 3 mV (22.9 mV), met with
       41.8 mV at ss_hot on the extracted core.
     - ``hp_edge_budget`` on ``system``; ``system_forced`` with the trim 3
       or 4 steps off null, both signs, at ss_cold, ss_hot and ff_hot
       (0 errors at ss_cold and ff_hot, 1 or 2 at ss_hot with the passive
       high-pass, and 0 everywhere with the gain of row G2 and its
       review); the 20-chip pattern that leaves idle with a single
       low chip, once at ff_hot (``make long``: 0 errors, ``hp_edge_mv``
       9.09 mV, extracted core).
   * - D3
     - ``hp_margin_mv`` took the hp value where data switched as the
       threshold, so it counted the comparator's delay as threshold.
     - The margin figure could not show the margin.
     - ``hp_edge_mv`` is the weakest excursion of hp past vref at each chip
       change, from hp alone.
     - ``system`` and ``system_40m``, and the tests of ``measure::hp_edge``.
   * - D4
     - The comparator kicks about 1 mV back into hp for some 100 ns at each
       falling decision.
     - Eats margin in the weak case.
     - None. The kick follows the decision it comes from and is a tenth of
       the hysteresis, so it cannot undo that decision. It does lower
       ``hp_edge_mv`` where the decision comes before the peak, so that
       figure is conservative.
     - ``system`` waveforms (``make plots``).
   * - D5
     - The squarer's first inverter draws 3.7 uA at ss_cold and 62 uA at
       ff_hot at 1 V.
     - Supply current at the fast corner, where no row applies.
     - Bounded: the first inverter and its dummy are at L = 1 on both
       devices and a fifth of their widths (nfet W 0.7, pfet W 1.35). Equal
       lengths keep the duty spread from fs to sf at 7.8 points, against
       8.4 with the old lengths. Source degeneration was tried and moved the
       duty at fs, 85 C below 45%.
     - The own row ``supply_20m`` on ``system`` (130 uA at most at every
       corner, 20 MHz, 1 V), ``clock`` at every corner and crossing, and
       ``clock`` printing the squarer's ``supply_ua`` (18 uA at ff_hot,
       schematic).

Review of the model and the logic
---------------------------------

The model's own rows and sweeps were read against the transistor runs once
the model followed them within 10% on edge delay.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Data whose first bit is 0 leaves the idle level with a single low
       chip. At ss_hot hp swings to -20 mV, and the single high chip that
       follows passes the rising threshold too late for its sampling point.
       The model loses that chip, and so does the whole circuit with the
       logic on the same 12 chips (``hp_edge_mv`` 7.13 mV).
     - Breaks decode at ss_hot for any message that starts with bit 0.
     - None beyond the three attempts of D2. The hysteresis spread over
       process is the lever (the model loses no chip with 8 mV at ss_hot),
       and the specification's 8 mV floor at ff_hot holds it up.
     - The model's own rows ``model_decode_12`` and ``model_decode_64`` at
       every corner (open at ss_hot with the passive high-pass, met at every
       corner with the gain in the high-pass), and doc/sweeps.rst.

Review of the high-pass with gain
---------------------------------

The drawn core met every locked row, but at ss_hot decoding rested on about
1 mV: a message that starts with bit 0 and the trim forced 3 mV off null
both lost chips, and the model lost chips at every corner with 3 mV of
offset left after trim (rows D2 and M1). The high-pass therefore became a
one-pole amplifier with a gain of 4 (Cin of four MIM units, Cf of one, and
a res_high_po Rf across Cf), whose offset joins the trim search. The
revised plan was read once more, with only the specification, before it
was built. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The search nulls the comparator against hp's resting level, which
       is vref plus the amplifier's offset. A threshold midpoint read
       against vref would also report that offset, and at 1 mV sigma the
       worst of 30 samples passes 3 mV about every other seed. The search
       also no longer holds the high-pass output exactly at the reference.
     - Breaks the offset row, and departs from the specification's search
       condition.
     - The offset before and after trim is referred to hp's resting level,
       read in the same run with hold low and no ramp current. The
       departure is stated below and in the datasheet.
     - ``offset`` at 30 samples (``after_abs_mv`` 1.24 mV at most,
       ``before_mv`` 1.24 mV sigma and ``hp_rest_mv`` 0.87 mV sigma in the
       last sign-off run, extracted core), and the tcltest case of a
       resting level 2 mV off vref.
   * - G2
     - With Cin straight on env, the last low-pass section would slow from
       75 to about 345 ns and the bleed would also discharge Cin. Worked by
       hand at ss_hot, 1 V, with steps 2 us apart: 780 to 930 ns of delay.
     - Breaks edge delay and probably asymmetry.
     - Cin is the second low-pass section's capacitor through its 21 kohm
       series resistor, the env capacitor is gone, and the bleed is sized
       on hold, mid and Cin together. Rf Cf is 1.5 us, chosen on the model.
     - ``edge`` at every corner with ``edge_delay_2us`` (own row, 700 ns;
       500 ns at ss_hot, 1 V, extracted core), ``core_edge`` on the core
       configuration, and the 12-chip message of ``system``. A first edge pair 1 us later moved
       ``delay_ns`` by 0.3% at most (tt and ss_hot, schematic, with Rf Cf
       still at 2.5 us), so the first
       steps are settled.
   * - G3
     - The plan's CPU times were below the measured ones, and the high-pass
       adds a bench, a whole-circuit run and an amplifier in every run that
       holds the core.
     - CI past 30 minutes.
     - The 2 us edge pair reuses the last rise of the edge deck, so each
       edge run grows by 2 us only.
     - The bench times that ``.ci/run`` prints. The sign-off still took
       about 90 minutes in the last local run, with ``system_12`` the
       longest bench. Row H1 takes this over.
   * - H1
     - On a clean clone with 8 cores the benches took 10,051 CPU s and the
       faults 446 s of wall time, 34 minutes in all, and the landing's own
       CI took 75 minutes. Half the accepted timepoints of a whole-circuit
       run sit at the clock chain's edges, and every later block adds runs
       at every corner.
     - CI refused past 120 minutes, on a machine of 2 cores sooner.
     - The budget of 6,000 CPU s of benches and 240 s of faults. The
       whole-circuit decks solve with KLU and a charge tolerance of
       1e-12 C, one run a corner carries the 8-chip pattern and the
       12-chip message, and reset is released 2 us sooner. The model
       bench, the edge, offset and other benches were cut as the design
       notes say, and the fault ``bleed_long`` runs a short model bench.
     - The bench times, their sum and the faults' wall time that
       ``.ci/run`` prints, and the README's table of bench classes. On a
       clean clone with 8 cores the benches took 3,956 CPU s and the
       faults 61 s, 609 s in all, with both configurations at
       ``SIGNOFF PASS``. With every block drawn and the whole IP extracted
       the last clean-clone run took 4,233 CPU s of benches, 79 s of
       faults and 738 s in all, every configuration at ``SIGNOFF PASS``.
       With the 500 kb/s mode and the transmitter it took 7,356 CPU s of
       benches, 122 s of faults and 1,217 s in all, every configuration at
       ``SIGNOFF PASS``. Each moved run is compared with the one before it
       in doc/design_notes.rst.
   * - H2
     - The trim range of 11.2 mV at ss_cold over an untrimmed sigma of
       2.6 mV (30 samples at tt) is 4.3 sigma. The sigma rose from 2.0 mV
       when the amplifier's offset (1.6 mV sigma) joined the comparator's,
       and the sigma of 30 samples is itself uncertain by about 13%.
     - Trim coverage met by less than its own sampling error.
     - The amplifier's and the comparator's input pairs are each four
       devices a side (W 8, L 2) in a common centroid with dummies, so the
       estimated sigma falls from 2.59 to 1.67 mV, and the comparator's
       cross-coupled loads go from 6.9 to 6.8 um to keep its hysteresis.
       The design's own goal ``trim_cover_sigma_design`` is 5 sigma, and
       its own row ``offset_design`` bounds the offset after trim at 2 mV.
     - ``offset`` at 30 samples and ``trim`` at every corner (extracted
       core): 10.98 mV over 1.24 mV is 8.8 sigma, and the offset after
       trim is 1.24 mV at most. A second draw of 30 samples (``--seed 2``)
       gave a sigma of 1.45 mV (7.5 sigma) and 1.48 mV after trim. In the
       sign-off run with every block drawn, the sigma is 1.45 mV
       (7.6 sigma) and the offset after trim 1.22 mV at most. With the
       500 kb/s switches in the core the draws change, and the last run
       gives 1.19 mV (9.2 sigma) and 1.42 mV.
   * - H3
     - After the high-pass amplifier was added only ``hyst`` and ``clock``
       ran again at the crossings of the specification's ranges, so
       ``edge``, ``trim``, ``hpf_loop``, ``ref_loop``, ``startup``,
       ``overdrive`` and ``clock_late`` had no crossing run on the design.
     - The corners are not closed for the new block.
     - ``make crossings`` runs ``hpf_loop`` and ``overdrive`` too, and ran
       in full on the final design.
     - doc/crossings.rst, written from that run alone (extracted core,
       the other blocks from their schematics). None of its 96 entries is
       missed. The lowest hysteresis is 10.2 mV and the lowest duty cycle
       45.7%, both at fs, 1.62 V and 85 C. With the 500 kb/s mode and the
       transmitter the crossing runs also hold ``edge_500k`` and
       ``lmod_stress``, every block extracted: none of 192 entries is
       missed, with the same lowest hysteresis and duty cycle.
   * - H4
     - The 12-chip message of ``system_12`` and of the model's row, the
       first bits of x^7 + x^6 + 1 from seed 1, is six 0 bits (chips 0 1 0
       1 ...), the densest message but with no run of two equal chips.
     - The row does not test what its name says.
     - The 12-chip message is bits 0 1 1 0 0 1 (chips 0 1 1 0 1 0 0 1 0 1
       1 0), written once in benches/message_12.spice. It starts with bit
       0 and holds single and double chips of both levels. The six 0 bits
       keep their own model row, ``model_decode_zeros_12``.
     - ``decode_12``, ``hp_edge_budget_12`` and ``idle_after_patterns`` on
       ``system`` at every corner, ``model_decode_12`` and
       ``model_decode_zeros_12`` on ``model``, and the tcltest cases of
       tests/patterns.test.
   * - H5
     - The datasheet's pin table said that hold_logic holds hp at vref,
       where it rests at vref plus the amplifier's offset, and did not say
       when data becomes valid, though data toggles through the search.
     - Misleads an integrator.
     - The pin table says where hp rests while hold_logic is high, and
       that data is valid from the rise of cal_done.
     - doc/datasheet.rst, pin table.
   * - H6
     - The depth was stated without its coil, and the 8 V stress figure
       without its vdd of 1.98 V.
     - Misleads an integrator.
     - Both statements name their conditions.
     - README, doc/datasheet.rst, Back-channel transmitter.

Review of the 500 kb/s mode and the transmitter
-----------------------------------------------

The plan for the 500 kb/s mode and the back-channel transmitter was read
once before it was filed (rows F1 to F5). The mode's changes chosen on the
model, the transmitter's switch and the logic's hold-off were then read
again, with only the specification and the revised plan, before the core
layout was changed (rows G1 to G7). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - ss_hot, 20 MHz, 1 V, rate high, a fall 1 us after a rise with only
       Rf Cf halved: the previous excursion still stands at about 0.4 of
       the step, so the fall takes 530 to 720 ns and the latency on a
       64-chip pattern passes the sample 0.5 us after a 1 us chip's
       centre.
     - Breaks edge_delay_1us, system_500k and stretch_rate.
     - Rate high also halves both low-pass sections, chosen on the model
       (doc/design_notes.rst, 500 kb/s mode), and Rf is cut to 0.31 of its
       length. The transistor edge run at ss_hot gave 318.8 ns before the
       layout was changed.
     - ``edge_delay_1us`` (317.5 ns at ss_hot, extracted core),
       ``system_500k`` at every corner, ``stretch_rate`` and
       ``model_decode_12_500k`` on the model.
   * - F2
     - Calibrated at 250 kb/s, idle carrier, rate switched high: a second
       bleed unit would lower env by about 24 mV and step hp past the upper
       threshold, so data rests low and the next high chip is lost.
     - A wrong chip after the commonest mode change.
     - No second bleed. The switched resistors carry no DC, so a rate
       change moves no resting level.
     - ``rate_change`` and ``rate_change_edges`` at tt and ss_hot, both
       directions: no chip error and no data edge at the change.
   * - F3
     - 5.5 V pad, tx high: a single detuning MIM unit with one plate at
       vss sees 5.5 V each cycle.
     - Breaks the kit's MIM rating unseen.
     - Two 3.2 pF capacitors in series, each of two kit units.
     - ``lmod_mim_rating``: 2.73 to 2.77 V with tx turned off at eight
       phases.
   * - F4
     - 5.5 V pad, tx falls at the pad's negative peak: the switch node
       swings from 0 to 11.0 V, above the 10.5 V drain rating, and a tx
       source locked to the carrier turns off at one phase only.
     - Breaks the g5v0d10v5 drain rating, and a row could pass falsely.
     - Two g5v0d10v5 devices in series, the upper one a cascode (see G1).
       The node now resets within a few carrier periods at any turn-off
       phase.
     - ``lmod_upper_ds`` and ``lmod_upper_db`` (7.76 V at most) and the
       other rating rows of ``lmod_stress``, eight turn-off phases.
   * - F5
     - Resistive option, tx low: the switch drain follows the pad below
       -0.6 V and conducts, costing 2 to 5% of amplitude, so tx changes it
       by only 6 to 8%.
     - Breaks the 10% row and loads the tank with tx low.
     - The capacitor only, with no resistor from the pad.
     - ``lmod_depth`` (12.4% at least at 1 V) and ``lmod_junction``
       (0.074 uA at most, against 1 uA).
   * - G1
     - Both switch gates on tx: with tx low the upper device's gate sits at
       0 V while its drain reaches 10.3 to 11.0 V, over the 10.5 V rating
       from gate to drain, and the node between the devices has no defined
       level.
     - Over-stresses the upper device for milliseconds.
     - The upper device's gate is on vdd, so the node between the devices
       rests near vdd less a threshold. Its body is its source, in an
       isolated p-well over a deep n-well on vdd.
     - ``lmod_upper_gd`` (7.96 V at most) and ``lmod_upper_gs``.
   * - G2
     - A pad's 1.6 pF counted against the whole 100 pF: if the tank
       capacitor sat across the two terminals, each pad's load would act
       in series with the other's and tx would change the amplitude by
       only about 4%.
     - Would break the 10% row.
     - The coil model has one tank from each terminal to vss
       (benches/coil.spice), so each pad's 1.6 pF detunes its own tank.
     - ``lmod_depth`` at 1 and 5 V, 20 and 40 MHz, with the bench's coil.
   * - G3
     - A W 1 gate that shorts half of a low-pass resistor is 2 to 5 kohm
       at ss_hot and up to 28 kohm at ss_cold with the envelope near 1 V,
       so the sections are not halved.
     - Uses up latency margin, most at high input levels.
     - Each low-pass section has an equal resistor switched in parallel
       through a W 2 gate, whose resistance adds to the parallel branch
       only. The model takes its rate-high parameters from block runs with
       rate high.
     - ``model_agreement_500k`` (3.5 to 7.6%), and ``edge_500k`` at 5 V and
       ss_cold (201 ns, outside CI).
   * - G4
     - With Rf, R2 and R3 halved the model loses one of 64 chips at ss_hot
       with +3 mV left after trim, inside the 3 mV offset row.
     - A part that passes the offset row could lose chips at 500 kb/s.
     - Rf is cut to 0.31 of its length (the tap moved from 62 to 86 of
       its 125 segments), after ``system_500k`` also lost a chip at
       ss_hot on the extracted core.
     - ``model_decode_500k_neg3`` and ``model_decode_500k_pos3`` at every
       corner.
   * - G5
     - Shorter sections pass more carrier ripple to hp, up to about 10 mV
       at 5 V with rate high, against 9 mV of hysteresis and 3 mV of
       offset.
     - Risks false data edges on the idle carrier at 5 V.
     - Measured at 5.70 mV at ff_hot, 5 V and 20 MHz, about a third of it
       through the second section. Own row ``ripple_500k`` at 6 mV, so that half
       the ripple and the 2 mV design offset stay within half the lowest
       hysteresis at any crossing (10.2 mV).
     - ``ripple_500k`` at every corner.
   * - G6
     - The rate rows cost more than the 1,200 CPU s given, about 1,770 s
       at the target cost of a whole-circuit run.
     - The CI budget.
     - The rows are kept apart for clarity, and their cost is measured and
       written in the README's CI table.
     - ``.ci/run`` bench times.
   * - G7
     - Ten ticks at 40 MHz is exactly 4 us, and tx seen only at tick edges
       lets the search start 3.65 us after tx falls, inside a message.
     - Claim false, no chip lost.
     - The search waits for 11 ticks of tx low, and tx passes two
       synchronising flops.
     - ``logic_bench``: tx gaps of exactly 4 us at 40 MHz.

Departure from the specification's search condition
   The specification holds the high-pass output at the reference while
   the search runs. With gain in the high-pass, hp is held at the
   reference as the amplifier renders it: the reset switch closes across
   Cf and Rf, so hp rests at vref plus the amplifier's own offset, and the
   comparator compares it with vref. The search then nulls the amplifier's
   and the comparator's offsets together, which is the level that the
   signal swings about during decode. Holding hp at vref itself would leave
   the amplifier's offset (0.87 mV sigma over the 30 samples of
   ``offset`` in the last sign-off run) untrimmed.

   A whole-circuit run at 5.5 V peak, 40 MHz and ff_hot (``system_40m``
   with ``vin_pk`` 5.5, extracted core, outside CI) decodes with no chip
   error, with hp clipped at the rails and recovering through Rf.
