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
     - ``system`` at every corner, printing ``hp_margin_mv`` beside
       ``chip_errors``. The schematic run gives 0 chip errors at every
       corner, but a margin of only 0.9 mV at ss_hot, because the envelope
       step is short of the plan (see the design notes). The runs with the
       trim forced 3 mV off null and the model sweep are not built yet
       (listed in signoff/pending).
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
