Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that was kept. Figures come from schematic simulations with
``signoff sim`` at the corner named.

Reference and attenuators
-------------------------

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
   ``hyst`` bench ramps at 10 mV/us, the rate the specification's table is
   judged at, and the whole-circuit benches show the effect on decoding.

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
