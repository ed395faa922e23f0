Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that was kept. Figures come from schematic simulations with
``signoff sim`` at the corner named.

Envelope path and reference
---------------------------

Envelope step short at 1 V
   The envelope step at env is 31 to 34 mV at 1 V peak over the corners
   (0.64 to 0.71 of the step at a1) against the 43 mV in the plan, and 205
   to 210 mV at 5 V. The followers lose a nearly fixed 7 mV to the
   conduction angle and about 5 mV more to moderate inversion and droop,
   which weighs most at 1 V. Follower widths of 15 to 80 um, lengths of
   0.25 to 2 um and a 1 us bleed each gained 3% or less. This is not fixed.
   It leaves the smallest edge at hp 0.9 mV past the widest threshold seen
   at data in the ``system`` run at ss_hot (schematic, no mismatch), and is
   the first thing to improve for the margin that R1 asks for.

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
   |Vt| is 1.0 to 1.1 V at ss_cold, which left tp and tn at 0.2 to 0.4 V.
   The loads are pfet_01v8_lvt with L = 4 to hold their mismatch.

Hysteresis too large and slow
   Loads of W = 8, L = 3 at a ratio of 1.2 gave 13 to 19 mV and 160 ns at
   ss_cold from about 500 fF on tp and tn. Smaller loads at a ratio of 1.15
   give 9.4 to 12.4 mV over the corners.

Hysteresis depends on the ramp rate
   About half of the hysteresis measured at 10 mV/us comes from the latch
   deciding slowly near the threshold. At 1 mV/us it is 4.3 to 6.0 mV. The
   ``hyst`` bench ramps at 10 mV/us, as the ``offset`` bench does, and
   the whole-circuit benches show the effect on decoding.

Offset left after trim
   With L = 2 loads, the hysteresis and search segments left 0.93 mV sigma
   between the search and the decode mode. L = 4 at the same width halves
   their gm and doubles their area, for 0.53 mV sigma.

Code 16 off balance
   DAC weights of different widths fell into different model bins and gave
   1.77 uA against 1.66 uA at code 16. Every weight is now built from
   identical W = 1 unit stacks, which balance within 0.1%.

DC sweeps understate hysteresis
   DC sweeps gave about half the transient figure because the solver jumps
   branches near the switching point. Hysteresis is measured on a transient
   ramp only.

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

Schmitt stage rests half-way in a DC solve
   With no carrier the first inverter rests at the centre of the Schmitt
   window, and the operating point puts the Schmitt output near mid-rail.
   The benches that idle ramp the supply instead of starting from an
   operating point.

Noise results discarded
   A ``.save`` line in the deck dropped the ``.noise`` vectors. The
   ``clock_late`` deck saves inside ``.control`` after the noise run.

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
