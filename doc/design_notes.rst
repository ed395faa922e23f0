Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that was kept. Figures come from schematic simulations with
``signoff sim`` at the corner named.

Envelope path and reference
---------------------------

Envelope step short at 1 V
   The envelope step at env is 30 to 34 mV at 1 V peak over the corners
   (0.64 to 0.71 of the step at a1) against the 43 mV in the plan, and 205
   to 210 mV at 5 V. The followers lose a nearly fixed 7 mV to the
   conduction angle and about 5 mV more to moderate inversion and droop,
   which weighs most at 1 V. Follower widths of 15 to 80 um, lengths of
   0.25 to 2 um and a bleed of twice the length each gained 4% or less.
   This is not fixed, and it sets the decode margin below.

hp excursion short of its budget
   The weakest hp excursion past vref at a chip change (``hp_edge_mv``) was
   9.5 to 10.8 mV over the corners in ``system`` (schematic), and 8.0 to
   9.0 mV on a pattern that leaves idle with a single low chip, against a
   budget of half the static hysteresis plus 6 mV. Besides the short step,
   the comparator input loaded hp: hp over env at 300 kHz was 0.86 with the
   comparator and 0.98 without it. A longer bleed, a shorter second
   low-pass resistor and a shorter or larger high-pass gained 0.4 mV at
   most at ss_hot, and the two patterns pull the high-pass time constant
   opposite ways. A linear model bounds the excursion near 11.7 mV even
   with no lag and no loss into hp. The high-pass now has two MIM units
   (3.6 pF) and half the resistor, and each side of the input pair is
   16 um2 in place of 20 um2, which together moved ``hp_edge_mv`` at ss_hot
   from 9.85 to 10.0 mV (schematic). The budget row ``hp_edge_budget``
   stays open (signoff/pending).

MF ignored on MIM units
   The kit's cap_mim_m3_1 model ignores MF, so the second high-pass unit
   is a separate instance, as it is in the layout.

Decode with the trim forced off null at ss_hot
   ``system_forced`` at ss_hot, on the extracted core, gives 1 or 2 chip
   errors with the trim 3 or 4 steps either side of the searched null,
   while ss_cold and ff_hot give none. hp peaks at 10.9 to 12.5 mV where
   the rising threshold with the forced offset sits near 10.5 to 10.9 mV,
   so data switches 1.65 to 1.85 us after the chip boundary, after the
   sampling point at 1.5 us. Three attempts are recorded: the envelope-path
   sizes above, the two high-pass units with the smaller pair, and the
   cross-coupled ratio lowered from 1.22 to 1.21 (hysteresis 8.2 mV at
   ff_hot and 11.3 mV at ss_hot), which still gave 2 and 1 errors. The
   ratio is back at 1.22. The hysteresis spread over process, largest at
   ss_hot where hp moves least, is the cause. The rows stay open.

vref settled over 20 us after power-up
   In the first whole-circuit run (``system``, tt) vref was still 25 mV low
   when the trim search began and moved 20 mV more before the chips, which
   put hp 5 to 9 mV above vref at the first chip. The attenuator outputs and
   their 200 kohm resistors were charged from vbias, which was a tap of the
   reference divider, so the divider itself sagged with a 4 us time constant.
   vbias is now fed from the buffer output through 30 kohm, and the resistor
   from each attenuator output to vbias is 50 kohm (0.5 MHz corner). vref is
   within 0.3 mV of its final value 4 us after the supply ramp.

vref 23 mV low with pfet_01v8 loads
   The OTA's pfet_01v8 loads needed 1.44 V of Vsg at 10 uA. pfet_01v8_lvt
   loads put vref within 2.7 mV of the tap at every corner.

Attenuator ratio 7.2 to 7.5
   The follower gates load the attenuator output, and the kit's res_high_po
   symbol writes ``m=1``, which overrides the model's own half split of the
   body capacitance, so each resistor end carries the whole body
   capacitance. Larger MIM units, shorter resistors and C2 units 3.7% short
   give a ratio of 6.98 to 7.05 over the corners.

Step lost into the high-pass
   The high-pass resistor loads env, so a 375 kohm second low-pass resistor
   lost 25% of the envelope step. The low-pass sections are now 30 kohm and
   40 kohm on MIM units.

Hold switch too weak at ss_cold
   Minimum-size nfet_01v8 and pfet_01v8 left hp 21 to 71 mV off vref when
   hold was released. The hold switch is a transmission gate of lvt devices.

Comparator and trim DAC
-----------------------

pfet_01v8 loads out of headroom
   The pfet_01v8 threshold magnitude is 1.0 to 1.1 V at ss_cold, which left
   tp and tn at 0.2 to 0.4 V.
   The loads are pfet_01v8_lvt with L = 4 to hold their mismatch.

Hysteresis too large and slow
   Loads of W = 8, L = 3 at a ratio of 1.2 gave 13 to 19 mV on a 10 mV/us
   ramp and 160 ns at ss_cold from about 500 fF on tp and tn. The loads
   went to L = 4 with smaller widths.

Hysteresis read from a fast ramp
   At 10 mV/us about half of the figure was the latch deciding slowly near
   its threshold: the first cut showed 9.4 to 12.4 mV there, but a DC sweep
   up and down, which follows each branch of the latch, gave 3.7 mV at tt
   and 2.5 mV at ff_hot, and a 0.2 mV/us ramp gave 4.1 mV at tt (``hyst``,
   schematic). An earlier note here said that DC sweeps understate
   hysteresis. That was wrong: the fast ramp overstated it. The ``hyst``
   bench now ramps at 0.1 mV/us and again at 0.05 mV/us and prints the
   change as ``rate_change_mv`` (0.12 to 0.21 mV), and the cross-coupled
   loads went from a ratio of 1.15 to 1.22 of the diode loads.

Hysteresis follows the n and p skew
   The static hysteresis depends mostly on the process corner, through the
   headroom of the pair and loads, and little on temperature. With the
   ratio of 1.24 and the 20 um2 pair, DC sweeps gave 11.5 mV at tt,
   12.25 mV at ss_hot and 8.9 mV at ff_hot, 11.55 mV at sf and 9.2 mV at fs
   (27 C), and 7.1 mV at fs, 1.62 V and 85 C. Wider or longer loads, a
   wider or longer pair and a tail of half or twice the current each left
   the ratio of the largest to the smallest figure at 1.7 or more over
   these corners. The ratio was set so that ff_hot, the lowest locked
   corner, keeps about 0.5 mV above the specification's 8 mV, because
   every millivolt above the floor is lost from the decode margin at
   ss_hot, where hp moves least. The fs crossing at 85 C stays below
   8 mV (doc/crossings.rst).

Load halves simulated apart
   The first drawn comparator built each load from two parallel halves
   placed ABBA. LVS merges parallel devices, so it matched, but the
   extracted netlist simulates the halves, and their narrow-width
   behaviour cut the hysteresis by 1.7 mV at tt and 2.3 mV at ff_hot
   (DC sweeps, 9.8 and 6.6 mV against 11.5 and 8.9 mV). Each load is now
   drawn as one finger of the schematic's width, beside its partner, with
   dummies at the row ends, and the extraction gives the schematic's
   figures again.

Offset left after trim
   With L = 2 loads, the hysteresis and search segments left 0.93 mV sigma
   between the search and the decode mode. L = 4 at the same width halves
   their gm and doubles their area, for 0.53 mV sigma.

Trim range short of 5 sigma
   The trim half-range of 11.2 mV at ss_cold covered 4.3 sigma of the
   untrimmed offset, 2.6 mV over the 30 samples at tt, once the high-pass
   amplifier's own offset (``hp_rest_mv``, 1.6 mV sigma) was added to the
   comparator's. The sigma of 30 samples is itself uncertain by about 13%.
   In the kit's models only the threshold voltage carries mismatch, with
   5.46 mV um for nfet_01v8_lvt and 10.9 mV um for pfet_01v8_lvt over the
   root of the gate area. Operating points at tt (gm of a pair side and of
   each load) gave the comparator's pair at 16 um2 a side 1.93 mV, its
   search loads 0.65 mV, the amplifier's pair at 32 um2 a side 1.36 mV and
   its mirror 0.82 mV (gm of 41 against 136 uS), for 2.59 mV in all. The
   estimates below keep the trim range at 11.2 mV.

   ====================================== ========= ========== ===== ========
   Change                                 Amp (mV)  Comp (mV)  Total Coverage
   ====================================== ========= ========== ===== ========
   none                                   1.59      2.04       2.59  4.3
   amplifier pair at 64 um2 a side        1.20      2.04       2.37  4.7
   the same and its mirror at L = 8       1.03      2.04       2.28  4.9
   comparator pair at 64 um2 a side       1.59      1.17       1.97  5.7
   both pairs at 64 um2 a side            1.20      1.17       1.67  6.7
   ====================================== ========= ========== ===== ========

   The amplifier alone cannot reach 5 sigma, because the comparator's pair
   is the larger term. Both pairs are now four W = 8, L = 2 devices a side,
   placed ABBABAAB between dummies. The comparator's side keeps its W/L of
   16, so its gm and the trim step stay as they were, and no larger LSB is
   needed. The amplifier's gm rises from 136 to 158 uS a side, which also
   shrinks the mirror's share. The mirror keeps L = 4, to leave hp's upper
   output limit where it was.

   The longer comparator pair has less output conductance against the
   diode loads, which raised the hysteresis from 16.8 to 18.8 mV at ss_hot
   and from 12.2 to 13.7 mV at ff_hot (``hyst``, extracted core). The
   cross-coupled loads went from 6.9 to 6.8 um (1.26 times the diode
   loads), which gives 17.0 mV at ss_hot and 12.2 mV at ff_hot.

   The runs on the extracted core give the figures below, before and after
   the change, with ``signoff sim`` at the corner named. The amplifier's
   loop is slower with four times the comparator's gate area on hp, and its
   phase margin rises.

   ============================================ =============== ===============
   Figure (bench, corner)                       Before          After
   ============================================ =============== ===============
   untrimmed sigma (``offset``, tt, 30 samples) 2.6 mV          1.24 mV
   hp_rest_mv sigma (``offset``, tt)            1.6 mV          0.87 mV
   worst offset after trim (``offset``, tt)     1.65 mV         1.24 mV
   half-range (``trim``, ss_cold)               11.17 mV        10.98 mV
   trim step (``trim``, ss_cold to ff_hot)      0.75 to 0.92 mV 0.73 to 0.92 mV
   coverage (goal trim_cover_sigma_design)      4.3             8.8
   hysteresis (``hyst``, ss_hot)                16.8 mV         17.0 mV
   hysteresis (``hyst``, ff_hot)                12.2 mV         12.2 mV
   edge delay (``edge``, ss_hot, 1 V)           328 ns          333 ns
   fall 2 us after a rise (``edge``, ss_hot)    494 ns          500 ns
   phase margin (``hpf_loop``, ss_cold)         114 deg         121 deg
   unity gain (``hpf_loop``, ss_cold)           37.7 MHz        29.3 MHz
   ============================================ =============== ===============

   The 30 samples give a lower sigma than the estimate of 1.67 mV. A second
   draw of 30 samples (``--seed 2``) gives 1.45 mV untrimmed, 0.86 mV for
   hp_rest_mv and 1.48 mV at worst after trim, which is 7.5 sigma. The
   core's own edge bench (``core_edge``, ss_hot) moved from 326 to 333 ns.

Code 16 off balance
   DAC weights of different widths fell into different model bins and gave
   1.77 uA against 1.66 uA at code 16. Every weight is now built from
   identical W = 1 unit stacks, which balance within 0.1%.

Clock squarer
-------------

Regular-Vt first inverter nearly off
   With pfet_01v8 the first inverter's trip point sat at 0.53 to 0.57 V at
   ss_cold with 0.2 uA. The pfet is lvt.

Duty cycle followed the trip point
   The self-bias resistor makes the average of the first inverter's output
   equal its input, so the duty cycle is about the trip point over VDD. With
   lvt devices on both sides the trip point moved -66 to +40 mV across
   corners. A regular nfet of L = 0.5 against an lvt pfet of L = 1 keeps it
   within -24 to +13 mV, for 48.7 to 51.8% duty.

Slow start-up at ss_cold
   With 0.54 pF and 1 Mohm at the input, the a1 level settling after
   power-up held the duty near 56% for microseconds (3.7 us at ss_cold and
   40 MHz). The bias resistor is 0.5 Mohm, which still clocks at about
   14 mV at a1.

Dummy load too light
   With only the coupling capacitor and resistor copied, a2 saw 21 fF
   against 52 to 66 fF on a1. The dummy now copies the first inverter's
   gates too, and the a1 and a2 amplitudes match within 0.1%.

Squarer current at the fast corner
   The first inverter, biased at its trip point, drew 59 uA at ff_hot and
   5 uA at ss_cold (``clock``, 1 V, 20 MHz, schematic), so the whole circuit
   drew 164 uA at ff_hot. Its devices are now nfet_01v8 W = 0.7, L = 1
   against pfet_01v8_lvt W = 1.35, L = 1, and the dummy's MN7 and MP7 have
   the same sizes, so a2 still sees the load of a1. The squarer draws
   18.2 uA at ff_hot, and the whole circuit 120 uA at ff_hot and 105 uA at
   tt. Every row of ``system`` is still met at both corners (0 chip errors,
   6.46 us calibration, hp_edge_mv 43.2 and 45.1 mV). No bias port was
   needed.

   Equal lengths narrow the duty spread at the skewed corners. With the old
   lengths and a quarter of the widths the duty ran from 45.6% at fs, 1.62 V,
   85 C to 54.0% at sf, 1.62 V, -40 C, a spread of 8.4 points, and with both
   devices at L = 1 the spread is 7.8 points. Poly degeneration of 5.5 to
   22 kohm in each source was also tried. At 22 kohm the current fell to
   18 uA, but the duty reached 44.1% at fs_hot and 54.1% at ss_cold (40 MHz,
   5 V). At 5.5 kohm it gave the same margins as the smaller devices alone
   at the same current, so the two extra resistors were left out.

   Schematic runs, 1 V and 20 MHz unless stated (folders under build/runs):

   ============================= ================ ============== ==============
   Figure                        Corner           Before         After
   ============================= ================ ============== ==============
   squarer current (clock)       ff_hot           59.2 uA        18.2 uA
   squarer current (clock)       ss_cold          5.2 uA         3.9 uA
   whole circuit (system)        ff_hot           164 uA         120 uA
   whole circuit (system)        tt               122 uA         105 uA
   duty, 16 runs (clock)         locked corners   48.7 to 51.7%  48.9 to 53.6%
   duty (crossings, clock)       fs_hot           45.8%          46.0%
   duty (crossings, clock)       sf_cold          53.5%          53.8%
   duty (crossings, clock)       fs_cold          47.2%          47.7%
   start-up (startup)            ss_cold          2.40 us        2.66 us
   start-up (startup)            ff_hot           1.35 us        1.40 us
   idle edges (clock_late)       ss_cold, ff_hot  0              0
   noise at n1 (clock_late)      ss_cold          3.3 mV         2.1 mV
   noise at n1 (clock_late)      ff_hot           3.6 mV         2.7 mV
   ============================= ================ ============== ==============

   The highest duty is 53.6% at ss_cold, 40 MHz and 1 V. The runs are
   ``clock_new`` (four corners), ``crossings_new``, ``startup_new``,
   ``clock_late_new`` and ``system_new`` (ff_hot and tt), against
   ``clock_base``, ``base_x``, ``startup_base`` and ``clock_late_base`` and
   the last sign-off run in the README.

Schmitt stage rests half-way in a DC solve
   With no carrier the first inverter rests at the centre of the Schmitt
   window, and the operating point puts the Schmitt output near mid-rail.
   The benches that idle ramp the supply instead of starting from an
   operating point.

Noise results discarded
   A ``.save`` line in the deck dropped the ``.noise`` vectors. The
   ``clock_late`` deck saves inside ``.control`` after the noise run.

Core layout
-----------

Wells too close in the comparator
   The n-wells of the two p-channel groups stood 0.64 um apart against the
   1.27 um rule. One n-well now spans the gap.

Taps too far in the DAC array
   Diffusion in the middle of the array was more than 15 um from a tap
   (LU.2 at 72 places). A substrate tap strip runs across the centre of the
   array, between its two middle rows, which keeps the common centroid.

tp and tn coupled in the routing channels
   tp and tn first ran on adjacent tracks, with 22 fF between them and
   unequal coupling to vdd. Every channel now has a vdd track between
   them, and their neighbours mirror each other. Each carries about 80 fF
   of wiring, against the 4 fF estimated in the schematic, which moved the
   edge delay at tt from 232 to 312 ns (``edge``, 1 V, 20 MHz).

Dummy stacks slowed every run
   A whole dummy stack at each end of every DAC row and two dummy rows made
   120 of the 360 extracted devices. One dummy device at each row end and
   one above and below each column keep a gate of the same length beside
   every active gate, with 48 dummies. An ``edge`` run with the dummies
   removed took 158 s against 212 s.

MIM plates shorted to vss
   Every kit MIM unit carries a metal4 contact strip for its bottom plate
   along one edge, and the first metal4 bridges between top plates crossed
   it. The top plates now leave from the other edges.

Resistors extracted as generic poly
   A second ``gds write`` in one Magic session dropped the RPM layer, so
   the resistors extracted as res_generic_po. The script writes the top
   cell's stream once.

Switch wiring on the gate
   Tcl's ``expr {$width / 2}`` with an integer width of 1 gives 0, which put
   the high-pass switch wiring onto its gate. Every halving divides by 2.0.

Metal3 near the high-pass units
   Magic counts any metal3 within 1.34 um of a MIM unit that is not that
   unit's own bottom plate as unrelated (capm.11). The bar that joins the
   input units' bottom plates first ran 0.6 um below the feedback unit, and
   the row started 0.94 um from the peak detector's upper plate. The bar
   now runs 1.4 um below the row, and the row starts 1.54 um from that
   plate.

High-pass columns on sum and hp
   A trial with 24 um units and a wider pair put the ibias and vdd columns
   on those of sum and hp, which LVS reported as shorts, and the
   resistor's last via inside a unit. The other columns now step around
   those two, and that via sits above the row.

Reference layout
----------------

layout/sawdem_ref.tcl draws the reference in 102.6 um by 69.9 um
(7,169 um2, ``signoff run signoff/sawdem_ref.toml``). The three MIM units
(tap, vbias and vref) stand in one row on a vss sheet of third metal. Above
them, from left to right, are the divider, R3 and the buffer, which share
one channel of tracks below their terminals. The divider is 16 units of
25 um between two dummies that are tied to the guard ring. R1's two halves
of four units sit at the ends and R2's eight units in the middle, so both
arms share one centroid. R3 is two 15 um units. The input pair is placed
ABBA as two W = 5 um devices a side between dummies, the bias diode sits
between the two tail devices, and the loads stand side by side between
dummies in their own n-well ring. It is clean in DRC (KLayout and Magic)
and LVS (Netgen), and the schematic has lost its two 3 fF wire loads.

Divider and pair split into units
   LVS merges the series units and the parallel pair halves, but the
   extraction simulates them as drawn. Each 25 um unit carries its own
   contact resistance, equally in both arms, so the tap keeps its ratio,
   and vref moves 0.3 mV (``ref_loop``, ss_cold and ff_hot). The loop gain
   at 1 kHz is 1 dB lower and the unity-gain frequency 6% lower. Wiring
   cannot lower the gain at 1 kHz, so this comes from the W = 5 um halves
   of the pair, which the model treats apart from one W = 10 um device.

   The table compares the reference from its schematic, with the wire
   loads, against its extraction, with the core extracted in both and the
   other blocks from their schematics. Every figure comes from
   ``signoff sim`` at the corner named, except the schematic's ``edge``
   and ``system`` figures, which are the last sign-off run's in README.md.

   ========================================== ============ ============
   Figure (bench, corner)                     Schematic    Extracted
   ========================================== ============ ============
   phase margin (``ref_loop``, ss_cold)       93.6 deg     93.1 deg
   unity gain (``ref_loop``, ss_cold)         11.5 MHz     10.8 MHz
   phase margin (``ref_loop``, ff_hot)        94.7 deg     93.9 deg
   offset after trim (``offset``, tt, no      0.111 mV     0.115 mV
   mismatch)
   hp_rest_mv (``offset``, tt, no mismatch)   0.238 mV     0.242 mV
   edge delay (``edge``, ss_hot, 1 V)         333 ns       333.4 ns
   fall 2 us after a rise (``edge``, ss_hot)  500 ns       499.6 ns
   hp_edge_mv (``system``, ss_hot)            41.8 mV      41.9 mV
   hp_edge_12_mv (``system``, ss_hot)         35.7 mV      35.8 mV
   supply_ua (``system``, ss_hot)             104 uA       103.9 uA
   ========================================== ============ ============

   The block's own bench ``ref_alone`` loads vref with 1 pF for the core's
   inputs (0.97 pF at tt from the core's schematic) and vbias with each
   attenuator's 50 and 200 kohm branches into their capacitors. Its phase
   margin is 95.7 to 97.1 deg over the four corners, ss_cold the lowest,
   and its four runs take about 0.3 s each.

Attenuator layout
-----------------

layout/sawdem_atten.tcl draws the attenuator in 254.0 um by 54.5 um
(13,843 um2). The five MIM units stand in one row in the order C2A, C1A,
C2B, C1B, C2C, so the series pair and the three units to vss share one
centroid, with a shorted 30 um unit at each end as a dummy. Every unit is
30 um wide on a 34 um pitch. The C2 units keep the schematic's 28.9 um
length, which absorbs the peak detector's input. Because the widths are
equal, an edge bias of 0.05 um moves the ratio by about 0.01%. The pad
leaves the bottom plate of C1A straight down on metal3, at least 6 um from
any other wire, and mid runs on metal4 below the row. R1 and R2 are
folded 0.35 um poly segments (8 of 25 um and 3 of 16.67 um) in a column
at the right end. The grounded-gate nfet_g5v0d10v5 and pfet_g5v0d10v5
clamps sit above them in their own guard rings, the PMOS in its n-well
tied to vdd. The block is clean in DRC (KLayout and Magic) and LVS
(``signoff run signoff/sawdem_atten.toml``, SIGNOFF PASS), and the
schematic no longer carries the 20 fF and 5 fF wire loads on out and mid.

Magic gives every unit about 80 fF more between its plates (metal4 over
the metal3 bottom plate), the same share on each unit, so the ratio
holds. out carries 280 fF to vss, most of it that share of the C2 units.
The ``atten_ratio`` bench drives the pad from 50 ohm and loads out with
150 fF, the peak detector's input at 20 MHz in an AC run of the
attenuator schematic with the core at tt. Its gain at 20 MHz must be 1/7
within 3% (0.1386 to 0.1471), the tolerance that the sawdem architecture
gives the ratio with parasitics (Blocks and ports). The extracted block
gives 0.1416 (ff_hot) to 0.1427, and each of the four AC runs takes under
a second.

With both attenuators and the core extracted, the whole circuit moved by
0.2 mV or less at hp and by rounding in the delays and the duty cycle
(``signoff sim signoff/sawdem.toml BENCH --corner C``, against the last
sign-off run with the attenuators from their schematics). The overdrive
bench had no figure at tt before.

========= ======= =========================== ========= =========
Bench     Corner  Figure                      Schematic Extracted
========= ======= =========================== ========= =========
overdrive ff_hot  mim_max_v                   3.43 V    3.43 V
overdrive tt      mim_max_v                             3.33 V
edge      ss_hot  delay_ns, 1 V               333 ns    333 ns
edge      ss_hot  asymmetry_ns, 40 MHz, 5 V   90 ns     90.2 ns
edge      ss_hot  delay_2us_ns, 1 V           500 ns    500 ns
clock     ss_cold duty_pct, highest           51.7%     51.7%
clock     ff_hot  duty_pct, lowest            48.7%     48.7%
system    ss_hot  chip errors, 8 and 12 chips 0 and 0   0 and 0
system    ss_hot  hp_edge_mv                  41.8 mV   41.7 mV
system    ss_hot  hp_edge_12_mv               35.7 mV   35.5 mV
system    ss_hot  supply_ua                   104 uA    104 uA
========= ======= =========================== ========= =========

Unequal ratios at a1 and a2
   In the whole circuit a1 carried 1/7.51 of ac1 at 20 MHz and a2 1/7.12
   of ac2 (tt, extracted attenuators, small-signal AC run at the bias
   point with no carrier). The clock squarer's first inverter loaded a1
   with about 0.4 pF more than its dummy loaded a2, so a1 lay 6.8% below
   1/7, outside the 3% that the architecture gives, and the attenuator
   alone could not correct it without unequal halves. With the squarer's
   first inverter at a fifth of its widths and its dummy alike (Clock
   squarer layout, below), the same run with every block extracted gives
   a1 0.1405 to 0.1429 of ac1 and a2 0.1393 to 0.1408 of ac2 over the four
   corners (ff_hot the lowest), inside 1/7 within 3%.

Clock squarer layout
--------------------

layout/sawdem_clksq.tcl draws the squarer in 94.0 by 34.8 um (3,271 um2).
The vss rail runs along the middle. Above it are the input's coupling
capacitor (one 16 um MIM unit, top plate to in), its bias resistor and the
first inverter, with the Schmitt stage and the output buffer in the same
two rows. Below it the dummy load on a2 is the mirror image: the same
capacitor, resistor and gate pair at the same places, with the same port
wiring, so in and dummy carry 32.2 and 32.9 fF of wiring and x and xd 38.4
fF each. Every transistor sits in its own guard ring tied to its rail, and
one n-well covers the p row. The block is clean in DRC (KLayout and Magic)
and matches its schematic in LVS.

Segmented resistors slowed the benches
   RF and RD were first drawn as 50 segments each, joined on first metal.
   The extraction then held 100 resistors and 413 capacitors, and ``clock``
   took 125 s for its 16 runs against 53 s on the schematic. The kit draws
   both resistors in its snake form instead, as one device of 552 um each
   (0.4% above the schematic's 550 um, within the LVS tolerance), and the
   same runs take 69 s.

Port wiring unequal
   The dummy's port track ran under its capacitor and resistor, which gave
   a2 36.6 fF of wiring against 25.4 fF on a1. The input has the same
   track, ending short of its resistor.

Notches in the ring ties
   The contacts that tie each guard ring to its rail first sat 0.3 um along
   the ring's side, which left 0.05 um li notches against the ring's corner
   (li.3). They now sit 0.5 um along.

Resistor implants too close
   The two resistors' RPM layers stood 0.72 um apart across the vss rail
   against 0.84 um (rpm.2). Their centres now sit 6.4 um either side of the
   rail's centre line.

Extracted runs with the block's layout, against the schematic runs of the
bound (1 V and 20 MHz unless stated, folders under build/runs):

============================= ================ ============== ==============
Figure                        Corner           Schematic      Extracted
============================= ================ ============== ==============
squarer current (clock)       ff_hot           18.2 uA        19.1 uA
duty, 16 runs (clock)         locked corners   48.9 to 53.6%  48.7 to 53.1%
duty (crossings, clock)       fs_hot           46.0%          45.7%
duty (crossings, clock)       sf_cold          53.8%          53.5%
duty (crossings, clock)       fs_cold          47.7%          47.4%
start-up (startup)            ss_cold          2.66 us        2.66 us
start-up (startup)            ff_hot           1.40 us        1.40 us
idle edges (clock_late)       ss_cold, ff_hot  0              0
whole circuit (system)        ff_hot           120 uA         121 uA
whole circuit (system)        tt               105 uA         105 uA
============================= ================ ============== ==============

The extracted runs are ``clock_x``, ``crossings_x``, ``startup_x``,
``clock_late_x`` and ``system_x``. Every row of ``system`` is met on the
extraction at ff_hot and tt, with hp_edge_mv at 43.0 and 44.9 mV, and its two
runs took 425 s against 460 s on the schematic. With 30 mismatch samples
at tt (``clock_mismatch_x``) the duty reads 49.2 to 50.2% with a sigma of
0.26 points, against 0.19 with the larger devices (doc/mismatch.rst), so
the 0.7 points left at fs, 1.62 V and 85 C cover about 2.7 sigma. The
block's own row, ``duty`` in
signoff/sawdem_clksq.toml, runs the bench ``clksq_duty`` at 40 MHz and 1 V
with in and dummy driven through the attenuator's output impedance. It
reads 49.1 (ff_hot) to 53.1% (ss_cold) on the extraction, and its four
runs take 8 s together (``clksq_duty_x``).

Back-channel transmitter
------------------------

Each coil terminal carries one sawdem_lmod. With tx high it switches 1.6 pF
onto the pad: CA and CB are 3.2 pF each (two kit units of 30 um by 26.7 um,
because the kit's MIM generator stops at 30 um a side) in series from the
pad to the switch node sw. sw reaches vss through two nfet_g5v0d10v5
devices of W = 100 um (two 50 um fingers) in series: MU, a cascode with its
gate on vdd, in an isolated p-well over a deep n-well on vdd with its body
on its own source lo, and ML, the switch, in the substrate with its gate on
tx. With tx low the drain junction restores sw to a swing from about
-0.5 V up to twice the pad's peak less the share lost to the node's own
capacitance, 9.8 to 9.9 V with 5.5 V on the pads (``lmod_stress``,
extraction, every corner). The plan's ratings are used: 10.5 V drain to
source, drain to body and gate to drain, 5.5 V gate to source or body, and
5 V on one MIM unit. The PDK on this machine holds the device models but not
the kit's device documentation, so these ratings could not be read there.
The models give the extended drain junction a breakdown of 11.7 V and the
nfet_g5v0d10v5 junctions 12.6 V, so a rating excess would not show as a
model failure.

Stack with both gates on tx left MU the whole node
   With both gates on tx, MU's body at lo and ML in the substrate, a
   5.5 V carrier at 20 MHz at ff_hot left lo within 0.3 V of vss whatever
   the phase at which tx fell: both devices are off, so lo settles where
   their leakages balance, and MU carried 10.1 V from drain to source and
   10.3 V from gate to drain (prototype deck of the block on the coil,
   schematic, not a project bench). MU's gate now sits on vdd. While ML
   conducts, MU is on as well. Once ML turns off, MU holds lo near vdd
   less a threshold, so MU carries 7.7 V and ML 2.3 V at most
   (``lmod_stress``, extraction, every corner). Because MU conducts whenever sw
   falls below lo, the restore also pulls sw down within a few carrier
   periods after tx falls at any phase, and the 0 to 11.0 V swing held for
   milliseconds does not arise. lo rises up to 0.30 V above vdd at the
   carrier's peaks (ff_hot), which leaves the p-well to deep n-well
   junction short of conduction. The extraction holds that junction as a
   capacitance only.

MIM middle node without a DC path
   The node between CA and CB has no DC path. A resistor from it to either
   side would put the whole 4.9 V that the restored switch node holds on
   one unit, and one from the pad is ruled out (row F5 of the plan's
   review). ngspice then found no operating point and fell back to a
   transient one, which leaves latches in an unknown state. Every
   configuration that simulates the block sets ``rshunt=1e12`` in its
   spice options, so each node has 1 Tohm to ground.

Depth on the bare tank
   On a tank with the block alone the 1.6 pF gave only 5.9% at 1 V
   (prototype, tt), because the coil model is tuned for 0.5 pF of load and
   the block alone loads it less. On the whole circuit the receiver's own
   load detunes the tank the other way with tx low, and the same
   capacitance gives 12.4 (ff_hot) to 18.5% (ss_hot) at 1 V and 20 MHz
   (``lmod_depth``, extraction).

Settling after a tx edge
   The pad amplitude takes 1.4 to 1.6 us to come within 10% of its step,
   longer than the 1.1 us that the coil's envelope time constant
   (2Q/omega, 0.48 us at 20 MHz) alone would give, because the detuned
   tank rings at the difference frequency while it settles. The bound of
   ``lmod_settle`` is 1.8 us, so each 2 us chip is settled for its last
   0.2 us.

Logic and benches
-----------------

vlnggen names its library after a .v file
   ngspice's vlnggen takes the library name from the first file that ends
   in .v, and wrote a hidden ``.so`` for the .sv sources. The Makefile
   copies the wrapper to ``build/cosim/sawdem_cal_cosim.v`` and compiles
   with ``-sv``.

Icarus and the sequencer
   Icarus 13 does not support ``inside``, and its ``$isunknown`` of a
   concatenation reported known outputs as unknown. The sequencer uses plain
   comparisons, and the testbench checks for unknown bits with a reduction
   XOR.

Bench parameters in numparam
   A subcircuit default named like the instance's parameter (``fc={fc}``)
   is circular, and numparam has no ``pi``. The coil model takes
   ``carrier`` and ``peak``, and the benches write the constant.

Idle level after an offset beyond the push
   The logic bench found data low after calibration with an offset of 15.2
   LSB. The push to code 31 lifts data only where code 31 overcomes the
   offset, that is below 15 LSB (12.5 mV at 0.83 mV a step). Above that,
   data idles low until the first rising chip edge, so a pattern that
   starts with a high chip reads it wrong. This is kept as a property of
   the design, about six sigma of the untrimmed spread away, and the
   bench checks the idle level only below 15 LSB.

Reset bench race
   The first Icarus reset bench reported trim unknown at 0.2 us. Reset
   changed on the same instant as a clock edge, and a clock that ran
   before reset let the state walk from an unknown value. Reset now
   changes between clock edges, and the clock starts inside reset.

Model
-----

Thresholds lost in a DC sweep
   The model bench first took the comparator's thresholds from DC sweeps up
   and down. Under the sign-off's ngspice settings (``ngbehavior=hsa``)
   each DC point and each ``op`` is solved afresh, so the latch forgot its
   state and both sweeps tripped at the falling threshold (hysteresis 0 at
   ss_hot). The thresholds now come from a transient ramp at 0.1 mV/us,
   which gives 12.27 mV at ss_hot against the hyst bench's 12.2 mV.
   Sweeps without hysteresis (trim step, search decision) stay DC.

Envelope tail missing from the model
   With the two low-pass sections fitted as separate RC poles, the model's
   fall delay at ss_hot was 23% short of the transistors' (535 against
   692 ns). The first section draws its current from the hold capacitor,
   so the bleed discharges the whole ladder and env has a slow tail that
   two separate poles do not have. The model now steps the ladder itself,
   with the ratios of the hold and env capacitors to the mid capacitor read
   from the MIM units in the extracted netlist (2 and 1), and the fits of
   the bleed and charge times include the ladder. The fall delay error at
   ss_hot fell to 9.1%, and the worst over the corners is 9.1%.

High-pass gain below one
   With the passive high-pass of the first core, hp moved 0.94 to 0.96 of
   env's step in the block runs, because the comparator's input and the hold
   switch loaded hp. The model carried this as a gain below one.

A first bit of 0 after idle at ss_hot
   The model decodes the 8-chip pattern at every corner, but at ss_hot both
   pseudo-random patterns (seed 1) lose their second chip. They start with
   bit 0, so a single low chip leaves the long idle level, hp swings to
   -20 mV, and the single high chip that follows brings hp only 2.4 mV past
   the 6.1 mV rising threshold by the sampling point. This is the margin
   that ``hp_edge_budget`` measures on the transistors, and the same three
   attempts apply. A run of the whole circuit with the logic on the same 12
   chips (the system deck with this chip list, extracted core, ss_hot) also
   loses one chip, with a weakest excursion of 7.13 mV. The model's sweeps show the trade (doc/sweeps.rst): at
   ss_hot no chip is lost with 8 mV of hysteresis, one with 10 to 12 mV,
   and the offset left after trim costs chips beyond 1 mV either way.

Noise at a free hp read low
   With hp left free and the comparator balanced at its trip point, the
   noise at the output referred to hp came out below the comparator's own
   noise (39.8 against 49.7 uV at ss_cold). With a gain of about 30,000, a
   coupling of about 0.1 fF from the output into the high-impedance hp
   closes a negative feedback loop. The noise deck takes the comparator's
   own noise with hp held, and pulls a free hp about 11 mV below the trip
   point (20 nA into the high-pass resistor) for the path ahead of it.

Shorter runs at the default reltol
   To keep CI under 30 minutes, the edge, whole-circuit and forced-trim
   decks run at ngspice's default reltol (1e-3) and stop just after their
   last step or chip, the offset deck's ramps span 25 mV and its bench
   clock runs only through the search, and the hyst deck's step limit is
   200 ns. Each change was run against the old deck at the corners where
   its figures are tightest: edge delays moved 0.5 ns at most, hysteresis
   and offsets 0.003 mV at most, and chip errors and calibration times not
   at all. At 40 MHz hp_edge_mv fell 0.26 mV at 1 V and 0.43 mV at 5 V,
   which no row judges, and the supply current rose 0.3%. The edge deck's
   steps were not moved earlier, because 1 us earlier raised the ss_hot
   fall delay from 551 to 589 ns.

Block benches within the sign-off's budget
   ``rusage all`` showed that the step limit set almost every accepted
   timepoint of the block benches (16,226 points in 15.5 us for ``edge`` at
   ss_hot, 1 V, 20 MHz, against a 1 ns limit), and that device loading took
   two thirds of each run. The decks now use larger step limits, and those
   with the extracted core use KLU: ``edge`` steps at a 25th of a carrier
   period (2 ns at 20 MHz, 1 ns at 40 MHz) and ``core_edge`` at 2 ns, in
   place of 1 ns, ``offset`` at 20 ns in place of 5 ns, ``trim`` at 10 ns
   in place of 5 ns, ``hyst`` at 400 ns in place of 200 ns, and ``clock``,
   ``startup`` and ``clock_late`` at 0.5 ns in place of 0.1 ns. ``core_edge``
   also runs at the default reltol, as ``edge`` does. ``edge`` and
   ``core_edge`` stop 750 ns after their last step, just past the 700 ns
   limit, and ``startup`` stops 5 us after the supply reaches 90%, where its
   limit lies. KLU gained nothing on the clock decks, which have about 200
   equations, and ``clock_late`` runs ``.noise``, which KLU breaks.
   ``overdrive`` is unchanged, because its largest MIM voltage is still
   rising at the end of its 3 us and a longer step would miss the peaks.

   Each deck was run against the old one with ``signoff sim`` on the same
   machine, on the extracted core and the schematics of the other blocks.
   The largest changes are given below.

   ============== ================================= =====================
   Bench          Corners                           Largest change
   ============== ================================= =====================
   edge           ss_hot, tt (4 runs each), ff_hot  0.40% (rise, ss_hot,
                  (5 V, 20 MHz)                     5 V, 20 MHz)
   core_edge      every corner                      0.36% (rise, ff_hot)
   offset         tt, 30 samples                    0.0015 mV
   trim           every corner                      0.003 mV
   hyst           every corner                      0.012 mV (ff_hot),
                                                    0.019 mV in
                                                    ``rate_change_mv``
   clock          every corner (4 runs each)        0.10 points of duty
                                                    (ss_hot, 1 V, 40 MHz),
                                                    0.08 at ss_cold and
                                                    0.02 at ff_hot
   startup        every corner                      0.00003 us
   clock_late     every corner                      0 idle edges before and
                                                    after, 0.03 points of
                                                    duty
   ============== ================================= =====================

   The trim and offset thresholds stay put because the comparator's edges
   set the step where they are read. ``ripple_mv`` in ``edge``, which no row
   reads, moved 2.3% at ff_hot and 0.4% at tt at 5 V and 20 MHz, where it is
   largest and quoted. At 40 MHz a 2 ns limit read it high, 1.45 mV at tt
   and 5 V against 0.95 mV with the old 1 ns limit and 0.91 mV with 0.5 ns,
   and a 1.5 ns limit read 0.85 mV. The 40 MHz runs therefore keep the
   1 ns limit, as many steps to a carrier period as the 20 MHz runs at
   2 ns. On the design with the larger input pairs the four runs at tt
   took 42, 42, 72 and 80 s (1 and 5 V at 20 MHz, then at 40 MHz), and
   the 40 MHz ripple at 5 V read 0.88 mV. This takes ``edge`` to about
   0.77 of its old time, above its share of the budget, while the whole
   sign-off stays within its total.

   The CPU time of each ``signoff sim`` call, with one run at a time, is
   given below. It includes about 3.5 s of the call's own, and the machine
   was shared, so a figure can be about 15% off.

   ==================================== ========== =========
   Runs                                 Old (s)    New (s)
   ==================================== ========== =========
   edge, tt, 4 runs                     308        202
   edge, ff_hot, 5 V, 20 MHz            64         38
   offset, tt, 30 samples               1,027      596
   the other block benches, 48 runs     718        438
   ==================================== ========== =========

   With the 2 ns limit at both carriers, ``edge`` would take about 0.65 of
   its old time over the whole sign-off, ``offset`` 0.58 and the other
   block benches 0.61.

   Two other changes were tried on ``edge`` and not kept. A 3 ns limit
   was no faster than 2 ns at 40 MHz and 5 V, where it rejected more
   timepoints, and it read a third of the ripple there. Releasing hold and
   stepping the carrier 1 us earlier raised the fall delay at ss_hot by
   1.5% at 1 V and 3.8% at 5 V, so the first steps are not settled any
   sooner.

Amplifier band read from a charge step
   The first fit of the active high-pass stepped a charge into sum through
   100 fF. Cin's far end is env, which reaches AC ground only through the
   21 kohm second low-pass resistor, so sum first jumped by 122 mV, and
   the charge shared with the ladder came back over microseconds. At ss_hot
   this gave a band of 15.9 MHz, a gain of 3.06 and 6.6 us, and a model
   fall delay 50% longer than the transistors'. The gain, Rf Cf and band
   now come from the envelope run alone, with env passed through the band
   before the least-squares fit of the high-pass and the band chosen for
   the smallest error of the fitted response (3.8, 3.3 us and 3.3 MHz at
   ss_hot). The amplifier deck gives only the offset in reset and the
   output limits.

Comparator delay on a fast ramp
   With the gain of 4, hp crosses the thresholds about four times faster,
   and the model's rise delay at tt was 15.0% longer than the transistors'
   (237 against 206 ns). The comparator had been modelled as integrating
   its overdrive, with the delay fitted from steps of 3 and 12 mV, which
   overstates the delay at large overdrive (55 against 37 ns at 40 mV).
   Steps of 3, 6, 12, 24 and 40 mV at tt gave 204, 132, 83, 52 and 37 ns,
   close to a power of -0.66 of the overdrive. The model now integrates the
   overdrive raised to ``comp_power``, fitted with the charge and a fixed
   delay from steps of 3, 12 and 40 mV, and the worst edge error over the
   corners is 7.5% (schematic).

Model bench too slow for its budget
   The model bench took 186 s at tt (one ``signoff sim`` run on a shared
   8-core machine), most of it in the transistor edge run, the DC sweeps of
   the trim step and the amplifier run. Its transient decks now solve with
   KLU and take longer steps where nothing moves fast: up to 20 ns in the
   amplifier run, 0.5 us on the threshold ramp (0.05 mV at 0.1 mV/us), 5 ns
   between the comparator steps and 2 ns in the envelope run. The
   transistor edge run takes the edge bench's reltol of 1e-3 and steps of
   up to 2 ns. The trim step's sweeps at codes 12 and 20 go over the whole
   span in 1 mV steps, then in 0.1 mV steps over 2 mV about each trip
   point. Each DC point is solved afresh, so the fine points are those of
   the old sweep and ``lsb_mv`` did not move.

   Each change was first run alone at tt on its block's deck, then all of
   them against the bench before them at the four corners (``model``,
   extracted core). Chip errors, the calibration time (6.45 us) and the
   trim code did not change at any corner. The figures that moved most are
   given below, before and after.

   ==================== =============== =============== =============== ===============
   Figure               tt              ss_cold         ss_hot          ff_hot
   ==================== =============== =============== =============== ===============
   Model rise (ns)      228 / 228.5     258 / 258       315.5 / 315.5   190.5 / 191.5
   Model fall (ns)      262.5 / 263     333 / 333       394 / 394       192.5 / 193.5
   Transistor rise (ns) 211.99 / 211.97 247.36 / 247.14 308.72 / 308.76 178.44 / 178.94
   Transistor fall (ns) 247.40 / 247.56 332.18 / 332.33 396.11 / 396.11 183.51 / 183.45
   Hysteresis (mV)      16.489 / 16.481 14.506 / 14.496 17.731 / 17.724 13.146 / 13.140
   Offset (mV)          0.0141 / 0.0137 0.0178 / 0.0181 0.0283 / 0.0281 0.0091 / 0.0095
   ==================== =============== =============== =============== ===============

   The largest move of a model edge delay is 1 ns (0.5%, ff_hot), of the
   hysteresis 0.010 mV and of an offset 0.0005 mV. The bench now takes 63 s
   at tt and 249 s over the four corners, against 769 s before.

   ============ ========== =========
   Step at tt   Before (s) After (s)
   ============ ========== =========
   attenuator   1.1        0.8
   envelope     16.9       8.8
   amplifier    29.6       4.2
   ramp         8.4        2.9
   steps        10.9       5.3
   DC sweeps    39.6       8.4
   clock        3.2        4.0
   edge run     73.9       26.5
   ============ ========== =========

Fault run on the whole model bench
   The planted fault ``bleed_long`` judges ``model_edge_delay``, and a
   fault reruns its row's bench at every corner, so it ran the whole model
   bench four times. The row now comes from its own bench, ``model_edge``,
   which fits only the blocks that set the model's edges (attenuator,
   envelope path, amplifier, comparator thresholds and delay) and runs the
   model's edge steps. The trim step and the clock squarer act only during
   calibration, and the edge steps hold the trim at mid-code. The bench
   takes 24 s a corner and gives the model bench's edge delays exactly.
   With the fault planted the row reads 757 ns at ss_hot (443.5 ns at tt),
   and the fault took 62 s of wall time, build included, with two corners
   run at a time. ``model_agreement`` needs the transistor edge run, so it
   stays in the model bench, which keeps the fault short.

A 12-chip pattern with no double chips
   The model's 12-chip row sent the first 12 chips of the seed-1 pattern,
   which are six 0 bits and hold no run of two equal chips. It now sends
   the message of benches/message_12.spice, read from that file, which
   starts with bit 0 and holds single and double chips of both levels. The
   six 0 bits keep their own row, ``model_decode_zeros_12``. Both decode
   with no chip error at every corner (``model``, extracted core).

Whole-circuit runs too slow for their budget
   The whole-circuit benches took 5,775 of the sign-off's 10,051 CPU s.
   In the first 8 us of ``system`` at tt with KLU, ``rusage all`` gave
   86,004 Newton iterations for 14,177 accepted and 3,531 rejected
   timepoints, 70% of the time in device load, and about half the accepted
   points in steps of 20 to 40 ps at the clock chain's edges. A trtol of
   10 and an itl4 of 30 left every timepoint where it was, Gear
   integration was slower, and a 2 ns maximum step traded accepted points
   for rejected ones. The step was cut by the truncation error of the
   charge on the small nodes of the squarer, the clock buffer and the
   logic inputs, whose tolerance is set there by chgtol (1e-14 C). A
   chgtol of 1e-13 C gave 8,322 accepted and 500 rejected points with
   39,694 iterations, and 1e-12 C gave 8,042 and 7 with 34,795, every step
   at the deck's 1 ns. The whole-circuit decks now run with ``.option klu
   chgtol=1e-12``, which leaves the deck's step to set the accuracy.

   One ``system`` run a corner now carries the locked 8-chip pattern, 10
   us of idle, the 12-chip message and 10 us more (73 us), in place of
   ``system`` and ``system_12``, which repeated the supply start, the
   search and the lead (31 and 49 us). Reset is released at 4 us instead
   of 6 us. The clock starts within 2.4 us of the supply at ss_cold, and
   2 us is a whole number of carrier periods at 20 and 40 MHz, so the
   search meets the carrier at the same phase. Both messages end with a
   low chip, and at ss_hot data returned to the idle level 1.013 us after
   the last chip, past the half chip from which ``system_12`` counted idle
   edges. Each idle is now read from its first sampling point (1.5 us
   after the last chip), where data low counts as an edge.

   Each corner was run with the old decks (reltol 1e-3, no KLU, release
   at 6 us) and the new one, on the design before the larger input pairs
   (``signoff sim signoff/sawdem.toml system``, extracted core, other
   simulations sharing the machine). Chip errors were 0 in both at every
   corner.

   ============== =================== =================== =================== ===================
   Figure         tt                  ss_cold             ss_hot              ff_hot
   ============== =================== =================== =================== ===================
   cal_time_us    6.45346 / 6.45359   6.45577 / 6.45598   6.45576 / 6.45572   6.45268 / 6.45320
   supply_ua      122.371 / 121.912   94.351 / 94.163     103.636 / 103.613   164.249 / 163.892
   hp_edge_mv     45.296 / 45.287     46.722 / 47.009     41.809 / 42.167     43.429 / 43.413
   Run time (s)   346 / 462           426 / 500           382 / 484           592 / 481
   ============== =================== =================== =================== ===================

   The supply current moved 0.4% at most and hp_edge_mv 0.36 mV. The
   search took the same number of clock periods at every corner, and the
   rise of cal_done moved with the squarer's edges by 0.5 ns at most, 1%
   of a carrier period. The old run times are for the 31 us of ``system``
   alone, and in the last clean-clone run ``system`` and ``system_12``
   took 961 s a corner on average. On the design with the larger input
   pairs the merged run took 240 s at ss_hot on a lightly loaded machine.

   At 40 MHz the deck's step sets the envelope's accuracy, because the
   peak detector charges on the carrier's peaks and a 1 ns step puts only
   25 points in a period. At tt and 5 V, hp_edge_mv was 352.98 mV with the
   old deck, 353.89 mV with the old deck released at 4 us, and 343.80,
   354.98 and 356.28 mV with the new options at steps of 1, 0.5 and
   0.25 ns. The 40 MHz deck takes a 0.5 ns step, as many to a carrier
   period as the 20 MHz decks. Against the old deck at tt this moved
   hp_edge_mv by +2.26 mV at 1 V (53.47 to 55.73) and +2.00 mV at 5 V,
   beyond the 0.5 mV that a cost change may move it. Both moves are toward
   the figures at 0.25 ns (56.05 mV at 1 V), which lie within 0.32 and
   1.30 mV of those at 0.5 ns, so the old deck's 40 MHz figures were the
   less accurate. No row judges hp_edge_mv at 40 MHz. The supply
   current moved 0.15% at 1 V (125.27 to 125.08 uA) and 0.04% at 5 V, the
   chip errors stayed 0, and each run took about 180 s against 500 to
   540 s.

   The forced-trim deck gained KLU and the same chgtol. At ss_hot with the
   trim forced 4 steps up, the codes (15 and 19) and chip errors (0) did
   not change, hp_edge_mv moved from 41.76 to 41.84 mV, and the run took
   125 s against 140 s with KLU alone.

High-pass gain and time constant
--------------------------------

The high-pass amplifier's gain and Rf Cf were chosen on the model before
the layout was redrawn. Each corner's model takes the parameters fitted by
the ``model`` bench on the schematics (``signoff sim signoff/sawdem.toml
model --corner C --schematic``), and ``scripts/highpass_choice.tcl`` scales
the fitted gain and Rf Cf from the drawn 4 and 2.5 us to each choice. The
gain is changed through Cf, because Cin is also the second low-pass
capacitor, so the band is scaled by the feedback factor 1 / (gain + 1).

The fitted amplifier at the drawn sizes is given below.

======== ==== ========== ========== =========== ========= =========
Corner   Gain Rf Cf (us) Band (MHz) Offset (mV) Top (V)   Floor (V)
======== ==== ========== ========== =========== ========= =========
tt       3.81 2.60       4.13       0.32        1.74      0.34
ss_cold  3.82 3.12       4.22       -1.91       1.59      0.21
ss_hot   3.83 3.33       3.28       -0.56       1.57      0.27
ff_hot   3.78 2.07       3.87       2.39        1.87      0.46
======== ==== ========== ========== =========== ========= =========

Every case decodes after calibration with the coil (Q = 30) at 250 kb/s:
the 64-chip and the 12-chip pseudo-random patterns (seed 1) and the locked
8-chip pattern, with the offset left after trim forced to -3, 0 and
+3 mV, at 20 and 40 MHz, 1 and 5 V peak, and 20% and 10% index. That is
36 cases at each index and corner. The table gives the chip errors summed
over the 36 cases at 20% and at 10% index. These are model figures with
each corner's parameters fitted from the schematics.

==== ========== ======== ======== ======== ========
Gain Rf Cf (us) tt       ss_cold  ss_hot   ff_hot
==== ========== ======== ======== ======== ========
2    1.5        0 / 68   0 / 32   0 / 162  0 / 38
2    2.5        0 / 71   0 / 46   4 / 170  0 / 41
2    4          4 / 81   6 / 58   13 / 181 0 / 39
4    1.5        0 / 0    0 / 0    0 / 0    0 / 0
4    2.5        0 / 0    0 / 0    0 / 4    0 / 0
4    4          0 / 4    0 / 4    4 / 10   0 / 0
6    1.5        0 / 0    0 / 0    0 / 0    0 / 0
6    2.5        0 / 0    0 / 0    0 / 0    0 / 0
6    4          0 / 0    0 / 2    0 / 6    0 / 0
==== ========== ======== ======== ======== ========

The model does not support keeping Rf Cf at 2.5 us with a gain of 4. At
ss_hot, where the fitted Rf Cf is 3.3 us, both pseudo-random patterns lose
one chip at 10% index, 20 MHz and 1 V with the offset at 0 and +3 mV, so
the stretch row on a 10% index fails there. A gain of 2 loses chips at
10% index at every corner. Rf Cf of 1.5 us at a gain of 4 decodes every
case, which needs only a shorter Rf (about 1700 um of the same poly), and
it also shortens the model's edge delay at ss_hot from 440 to 332 ns. A
gain of 6 at 1.5 us decodes down to 6% index at ss_hot against 9% for a
gain of 4, but needs a Cf of two thirds of a unit or six Cin units, which
moves the ladder. Rf Cf goes to 1.5 us, and the gain stays at 4.

Rf is now 1680 um of 0.35 um poly, drawn as the same 125 segments at
13.44 um each. Refitted on the extracted core at ss_hot (``signoff sim
signoff/sawdem.toml model --corner ss_hot``), Rf Cf is 2.2 us and the
model decodes every pattern with no chip error, 10% index included, with an
edge delay of 394 ns and 2.2% from the transistors.

Hysteresis near its upper limit
   With the gain in the high-pass the decode margin no longer rests on a low
   hysteresis, so the floor moved to 9 mV at every crossing of the
   specification's ranges. Cross-coupled loads at 1.33 times the diode
   loads gave 14.3 mV at fs, 1.62 V, 85 C but 22.8 mV at ss_hot
   (schematic, a ramp of 0.06 mV/us at hp), within 1.2 mV of the 24 mV
   limit. At 1.28 times (6.9 um) the extracted core gives 12.2 (ff_hot) to
   16.9 mV (ss_hot) at the locked corners and 10.1 mV at fs, 1.62 V, 85 C,
   the lowest crossing (``hyst``, doc/crossings.rst).

Carrier ripple at hp above the plan's 1 mV
   At 5 V and 20 MHz the ripple at hp is 2.85 mV peak to peak at tt
   (``edge``, schematic). Above the amplifier's band the carrier passes
   from sum to hp through Cf. One more MIM unit from hp to vss cut it to
   1.1 mV but slowed the rise 2 us after a fall at ss_hot from 462 to
   508 ns (schematic). It was not kept, because the ripple is a quarter of
   the smallest hysteresis and hp swings several hundred millivolts at 5 V.
   ``ripple_mv`` is printed at every corner.

Pattern lead after release
   The whole-circuit decks start the pattern 9 us (20 MHz) and 6 us
   (40 MHz) after reset release, not 12 us. The search ends 6.45 us and
   3.23 us after release, so 2.5 and 2.8 us of unmodulated carrier remain,
   longer than the high-pass settling after hold opens (Rf Cf, 1.4 to
   2.2 us over the corners). The shorter lead saves run time and also tests
   a message that follows the search closely.


500 kb/s mode
-------------

The mode was chosen on the model before anything was drawn. Each corner's
model took the parameters fitted by the last sign-off run on the extracted
core, and each case scaled the fitted Rf Cf, the low-pass sections or the
comparator's charge (a lower charge stands for more bias). The edge is a
fall 1 us after a rise, 20 MHz, 1 V, from a 50 ohm source. The pattern is
the 64-chip pattern (seed 1) at 500 kb/s with the coil (Q = 30), sampled at
each chip's centre plus 0.5 us.

================================== =========== ===================== =============
Case                               Edge ss_hot Chip errors tt /      ss_hot, -3 /
                                   (ns)        ss_cold / ss_hot /    +3 mV left
                                               ff_hot                after trim
================================== =========== ===================== =============
Rate low                           790         0 / 3 / 10 / 0
Rf Cf halved                       561         0 / 1 / 7 / 0         7 / 4
Rf Cf and both sections halved     376         0 / 0 / 0 / 0         0 / 1
The same and half the charge       326         0 / 0 / 0 / 0         0 / 0
================================== =========== ===================== =============

Rate high therefore shortens Rf and both low-pass sections, and the
comparator stays as it is. A transistor run before the layout was changed
(``edge_500k`` at ss_hot with ``--schematic``) gave the fall 1 us after a
rise at 318.8 ns at 1 V and 253.6 ns at 5 V, with 0.66 and 2.06 mV of
ripple at hp.

Low-pass taps out of reach
   The first plan shorted one half of each low-pass resistor. Their taps lie
   under the hold capacitors, fenced by the hold bar and the mid wiring on
   the first and second metal, and the kit allows no second via under a
   capacitor. Each section instead has an equal resistor in parallel
   through a transmission gate (R4 and R5, W 1, L 85 and 60). Both sit
   under the right hold capacitor, with the gates and their inverter in a
   tier below it. The feedback resistor keeps its tap, because its bottom
   joints can be reached once hp crosses over the segments on the second
   metal.

A message lost at ss_hot with Rf halved
   On the extracted core, ``system_500k`` at ss_hot lost the first high
   chip of the 12-chip message, whose data rose 1.017 us after the chip
   started, 17 ns past the sampling point. The fall 1 us after a rise was
   398.8 ns there (``edge_500k``). To compare the remedies, the model was
   refitted with rate high at ss_hot and its sampling point moved earlier
   until the 64-chip pattern or the 12-chip message lost a chip.

   ============================== ===================================
   Change on the model            First sample delay that loses a chip
   ============================== ===================================
   As drawn, Rf halved            450 ns
   Second section at two thirds   425 ns
   Charge at 0.7                  400 ns
   Rf Cf at 0.75                  350 ns
   Charge at 0.5                  350 ns
   Rf Cf at 0.6                   275 ns
   ============================== ===================================

   The tap moved from 62 to 86 of the 125 segments, so rate high leaves
   39 segments, 0.31 of Rf. On the extracted core the fall 1 us after a
   rise at ss_hot went from 398.8 to 317.8 ns, and ``system_500k`` decodes
   the message at every corner with the weakest hp excursion at 24.6 mV
   (ss_hot) against 19.4 mV before. The model with rate high decodes the
   64-chip pattern with -3 and +3 mV left after trim at every corner.

Ripple at hp with rate high
   At ff_hot, 5 V and 20 MHz the ripple at hp is 5.53 mV peak to peak with
   rate high against 2.49 mV with rate low (``edge_500k``, extracted core).
   With R5's gate removed from the extracted netlist it was 3.80 mV, so the
   second section passes about a third of it. Both sections stay switched,
   because the second section's share of the latency margin is about 75 ns
   on the model at ss_hot. The own row ``ripple_500k`` bounds the ripple at
   6 mV, so that half of it plus the 2 mV design offset stays inside half
   the lowest hysteresis at any crossing (10.2 mV).

Rate-low figures after the change
   R4, R5 and the gates load hold, mid and env with rate low. At ss_hot on
   the extracted core, ``edge`` at 1 V and 20 MHz moved from 334.2 to
   337.3 ns (delay) and from 501.6 to 505.0 ns (a fall 2 us after a rise).
