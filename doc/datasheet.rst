sawdem datasheet
================

sawdem recovers 250 kb/s Manchester ASK data, or 500 kb/s with rate_logic
high, from the coil terminals of a wireless-power receiver. It takes the carrier straight from the coil, at 1 to
5 V peak on each terminal and 20 to 40 MHz, and gives the data chips at a
logic-level output. It also squares the carrier into a clock for its own trim
logic, sawdem_cal, which trims the comparator offset after every reset, so you
need no trim at test. A load modulator on each coil terminal sends data back to the transmitter
when tx_logic is high. The IP is built on SKY130.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply (vdd to vss)
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Unmodulated carrier at ac1 and ac2, each about vss and in antiphase
     - 1 to 5 V peak, 20 to 40 MHz
   * - Voltage on ac1 or ac2
     - 5.5 V peak at most
   * - Data, rate_logic low
     - 250 kb/s Manchester (2 us chips)
   * - Data, rate_logic high
     - 500 kb/s Manchester (1 us chips)
   * - Modulation index, (Vmax - Vmin) / (Vmax + Vmin)
     - 20%
   * - Bias current into ibias
     - 10 uA

A modulated chip lowers the carrier. The unmodulated level is the idle level,
and data is high there.

How it works
------------

Each coil terminal is divided by 7 in a capacitive attenuator. A full-wave
source-follower peak detector and two RC low-pass sections give the envelope
(env). An active high-pass about a buffered mid-rail reference (vref), a
one-stage amplifier with a gain of -4 set by a ratio of MIM units, turns each
envelope edge into a pulse at hp. hp moves against the envelope, so it drives
the comparator's inverting input, and a comparator with switchable hysteresis
holds the chip level between pulses. A 5-bit current DAC shifts the
comparator's threshold for the trim. A self-biased inverter chain squares the
carrier from a1 into a clock, and it stays still until a carrier arrives.

::

          +-------------------------------- sawdem ----------------------------------+
          |                                                                          |
   ac1 ---+-- atten -- a1 --+                                                        |
          |                 +-- peak -- env -- hpf -- hp --+-- comp ---+-------------+--- data
   ac2 ---+-- atten -- a2 --+                    |         |     |     |             |
          |                                      +-- vref -+     |     +---- buf ----+--- comp_logic
          |                                          ref         |                   |
          |                       trim DAC, hold, hyst_en -------+---------- buf ----+--- trim4..0_logic,
          |                                                                          |    hold_logic,
          |                                                                          |    hyst_en_logic
          |                  a1 -- clksq ------------------------------------ buf ---+--- clk_logic
          |                                                                          |
          |                    peak, hpf: 500 kb/s switches -------------- buf ------+--- rate_logic
          |                                                                          |
   ac1 ---+-- lmod --+                                                               |
   ac2 ---+-- lmod --+-- tx ---------------------------------------------- buf ------+--- tx_logic
          |                                                                          |
          +--------------------------------------------------------------------------+

   clk_logic  ---> clk        sawdem_cal    trim[4:0] ---> trim4..0_logic
   comp_logic ---> comp_out                 hold      ---> hold_logic
   tx_logic   ---> tx                       hyst_en   ---> hyst_en_logic
   rst_n      ---> rst_n                    cal_done

The analog blocks and the logic meet only through kit standard cells
(sky130_fd_sc_hd__buf_2), which are placed inside sawdem.

Pins
----

The top cell is sawdem (spice/sawdem.spice, layout/sawdem.tcl). Its abstract is
build/layout/sawdem.lef, 586.0 um by 216.2 um, where each pin's place is given.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 50

   * - Pin
     - Direction
     - Edge, metal
     - Description
   * - ac1, ac2
     - input
     - top (ac1) and bottom (ac2), metal3
     - Coil terminals, 1 to 5 V peak about vss, 5.5 V at most.
   * - data
     - output
     - bottom, metal3
     - Recovered chips, high for the unmodulated carrier. Valid once
       cal_done has risen, because it follows the trim search until then.
       Drives a kit buffer input and its wire (20 fF in the testbenches).
   * - clk_logic
     - output
     - left, metal2
     - Squared carrier through a kit buffer. Connect it to clk of sawdem_cal.
   * - comp_logic
     - output
     - bottom, metal2
     - data through a kit buffer. Connect it to comp_out of sawdem_cal.
   * - trim4_logic to trim0_logic
     - input
     - bottom, metal2
     - Trim code, trim4_logic the most significant bit. Code 16 is the
       middle of the range.
   * - hold_logic
     - input
     - bottom, metal2
     - High closes the high-pass reset switch for the search, so hp rests at
       vref plus the high-pass amplifier's own offset and the comparator
       compares it with vref.
   * - hyst_en_logic
     - input
     - bottom, metal2
     - High enables the comparator's hysteresis.
   * - rate_logic
     - input
     - bottom, metal2
     - Low for 250 kb/s, high for 500 kb/s. Change it only on the
       unmodulated carrier, 2 us or more before the next message.
   * - tx_logic
     - input
     - bottom, metal2
     - High switches 1.6 pF from each coil terminal to vss (back-channel
       load modulation). data is not valid while it is high. Connect the
       same signal to tx of sawdem_cal.
   * - ibias
     - input
     - bottom, metal3
     - 10 uA bias current into a diode-connected NMOS.
   * - vdd, vss
     - supply
     - bottom, metal3
     - 1.62 to 1.98 V.

The logic is sawdem_cal (rtl/sawdem_cal.sv). Every flop runs on clk.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - Carrier clock, from clk_logic.
   * - rst_n
     - input
     - 1
     - Active-low reset. It acts at once and its release passes two flops
       on clk.
   * - tx
     - input
     - 1
     - Transmitter on, from the same signal as tx_logic, through two
       synchronising flops. It holds the search off.
   * - comp_out
     - input
     - 1
     - Comparator, from comp_logic, through two synchronising flops.
   * - trim
     - output
     - 5
     - Trim code, to trim4_logic to trim0_logic.
   * - hold
     - output
     - 1
     - To hold_logic.
   * - hyst_en
     - output
     - 1
     - To hyst_en_logic.
   * - cal_done
     - output
     - 1
     - High from the end of the search until the next reset. data is
       valid from its rising edge.

Bias
----

Drive ibias with 10 uA from a current source to vdd. The reference buffer,
the comparator and the trim DAC mirror it. Every supply current in this
datasheet includes it.

Trim after reset
----------------

When you release rst_n, sawdem_cal trims the comparator offset by a
successive-approximation search. It steps once per tick, which is 16 carrier
periods (0.8 us at 20 MHz, 0.4 us at 40 MHz). From the release of rst_n to
cal_done takes 6.45 us at 20 MHz and 3.23 us at 40 MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 22 40

   * - State
     - hold
     - hyst_en
     - trim
     - Next state
   * - reset
     - 0
     - 1
     - 16
     - settle, on the third clk edge after rst_n rises
   * - settle
     - 1
     - 0
     - 16
     - search, at the next tick
   * - search, bit 4 to bit 0
     - 1
     - 0
     - trial bit set, kept if comp_out is low
     - next bit at each tick, then push
   * - push
     - 1
     - 0
     - 31
     - latch, at the next tick, with comp_out high
   * - latch
     - 1
     - 1
     - 31
     - release, at the next tick, with the high state held by hysteresis
   * - release
     - 0
     - 1
     - search result
     - stays until reset, with cal_done high

While hold is high, a switch closes across the high-pass feedback network, so
hp rests at vref plus the high-pass amplifier's own offset, and the
comparator compares it with vref. The search therefore nulls the amplifier's
offset together with the comparator's, at the level that hp swings about
during decode. This departs from holding hp at vref itself, which would leave
the amplifier's offset untrimmed. The offset figures in the table are referred
to that resting level. Hysteresis is
off during the search and comes back on in latch, so the comparator is left
high, which is the idle level. Keep the carrier unmodulated from the release
of rst_n until cal_done rises. The testbenches start the first message 2.5 us
after cal_done at 20 MHz and 2.8 us after it at 40 MHz.

If tx rises before cal_done, sawdem_cal returns to its start state (trim 16,
hold low, hysteresis on) within four clk periods and stays there while tx is
high, because the receiver then sees its own load modulation. It starts the
search again once tx has been low for 11 ticks, which is 4.4 us or more at
40 MHz and 8.8 us at 20 MHz. A back-channel message never leaves tx low for
more than 4 us, so a search that is due waits for the message to end. With
tx low from reset the search starts at once, as above. Once cal_done is
high, tx changes nothing.

Reading the data
----------------

data follows the carrier amplitude. It is high for the unmodulated carrier and
low during a modulated chip. Its edges lag the envelope at the pads by the edge
delay in the table below, and they lag the transmitter by the coil's envelope
time constant as well (Q / (pi f), 0.48 us for Q = 30 at 20 MHz). The
testbenches sample data at the centre of each chip as sent, delayed by 0.5 us,
and count a sample between 0.3 and 0.7 VDD as an error. Place your sampling
points the same way.

The hysteresis in the table is taken at the comparator's inputs (vref less
hp). Referred to the envelope at env it is a quarter of that, because the
high-pass has a gain of 4.

500 kb/s mode
-------------

With rate_logic high, transmission gates shorten the envelope path: each
low-pass section gets an equal resistor in parallel, which halves it, and
the high-pass feedback resistor is cut to 0.31 of its length, so Rf Cf falls
from about 2 us to 0.5 to 0.7 us. The comparator, the bleed and every
resting level stay as they are, so you can change the rate on the idle
carrier at any time after calibration, and the search runs the same way at
either rate. The testbenches change it 2 us before a message and see no data
edge at the change.

Chips are 1 us long, and the sample still falls at the centre of each chip
plus 0.5 us. The data for a chip must therefore arrive less than 1 us after
the chip starts at the transmitter, including the coil's envelope time
constant. The edge delay for a fall 1 us after a rise is given in the table
below (``edge_delay_1us``). At 5 V and 20 MHz the carrier ripple at hp is
about two and a half times that with rate_logic low (``ripple_500k``).

Back-channel transmitter
------------------------

Each coil terminal carries a load modulator, sawdem_lmod. With tx_logic high
it connects two 3.2 pF MIM capacitors in series (1.6 pF) from the pad to vss,
which detunes the coil's tank and lowers the carrier amplitude at the pads by
12% or more at 1 V peak, 20 and 40 MHz (``lmod_depth``), on the testbench
coil: a Q 30 tank of 100 pF on each terminal, tuned for 0.5 pF of load. The
depth depends on the tank's capacitance and tuning, and a tank tuned to
resonance with the IP attached gives less, so check it on your own coil. The
transmitter reads this change as load modulation. The switch is a g5v0d10v5
cascode whose upper device has its gate on vdd and sits in its own isolated
p-well, so with vdd at 1.98 V no device sees more than 8 V at 5.5 V peak on
the pads, with tx turned off at any phase of the carrier (``lmod_stress``).
The runs hold vdd there only. A lower vdd, or a carrier on the pads before vdd
is up, lowers the cascode's gate and so raises its gate to drain voltage. With
tx_logic low the capacitor floats on the switch's drain junction, which draws
less than 0.1 uA from the pad (``lmod_junction``).

After each tx_logic edge the pad amplitude settles within 1.6 us
(``lmod_settle``), so a 250 kb/s back-channel chip of 2 us is steady for its
last 0.4 us. The clock keeps running within its duty-cycle limits while
tx_logic is high (``lmod_duty``).

While tx_logic is high, the receiver sees its own modulation, so data is not
valid and you must ignore it. sawdem_cal holds off the trim search while tx is
high and restarts a search in progress (see Trim after reset), so a search
that is due waits for the back-channel message to end. Keep tx_logic low while
a forward message is expected.

Special cases
-------------

Large input
   At 5 V peak the envelope step drives hp to the amplifier's
   output limits. hp recovers through the feedback resistor within the chip,
   and the edge rows at 5 V and a whole-circuit run at 5.5 V peak, 40 MHz
   and ff_hot decode with no chip error.

Late carrier
   If you release rst_n before the carrier arrives, sawdem_cal has no clock
   and stays in reset, with trim at 16 and hysteresis on. The clock squarer
   gives no edges without a carrier (``clock_idle`` row, with three times
   the estimated input noise injected). The search starts once the clock
   runs and ends one calibration time later. The ``logic_bench`` testbench
   checks this case.

Reset during the search
   Asserting rst_n returns sawdem_cal to its reset state at once, and the
   search starts again after the release. The ``logic_bench`` testbench
   checks this case.

Offset beyond the trim range
   If the offset is larger than the trim range, the search ends at code 0 or
   31 and cal_done still rises. You can read trim to detect it. The part
   still decodes while the offset that remains leaves enough of the hp pulse
   to cross the threshold. With an offset of about 15 steps or more in the
   direction that code 31 works against, code 31 can no longer lift the
   comparator before release, so data can rest low on the idle carrier
   until the first edge. The ``logic_bench`` testbench checks that the
   search ends at the end code for offsets of 25 steps either way.

Performance
-----------

Each row below is a row of signoff/sawdem.toml (the specification's locked
rows and the project's own rows) or of signoff/sawdem_core.toml. The table is
generated by scripts/datasheet.tcl from the last sign-off run. Typical is the
tt corner (1.8 V, 27 C), and min and max are taken over the locked corners tt,
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C),
their swept parameters and, for the offset, 30 fixed-seed mismatch samples.

The netlist column says what made each figure. "Extracted core" means the
peak detector, high-pass, comparator and trim DAC from the layout
(capacitance only), with the attenuators, reference, clock squarer and kit
cells as schematics. Model rows come from the real-number model, whose
parameters come from block runs on the extracted core at the same corner.
Logic rows come from the RTL or from the logic routed by the OpenROAD flow. A
row that is unmet stays in the table with its figure and the status unmet,
and a row with no figure in the run is shown as not measured.

.. include:: datasheet_table.rst
   :end-before: .. noise estimate

Curves
------

Each curve names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Figure
     - Run
     - Netlist
   * - Chip errors against modulation index and input level (sweeps.png)
     - ``make sweeps``, the model bench of signoff/sawdem.toml at each corner
     - model
   * - Edge delay against input level (datasheet_edge.png)
     - ``signoff sim benches/datasheet.toml edge``, 20 MHz, 1 to 5 V, tt and
       ss_hot
     - extracted core
   * - Offset over mismatch (datasheet_offset.png)
     - ``signoff run signoff/sawdem.toml``, ``offset`` at tt, 30 samples
     - extracted core
   * - Clock duty against input level (datasheet_clock.png)
     - ``signoff sim benches/datasheet.toml clock``, 20 and 40 MHz, 1 to 5 V,
       tt
     - schematic
   * - Supply current at each corner (datasheet_supply.png)
     - ``signoff run signoff/sawdem.toml``, ``system`` and ``system_40m``
     - extracted core
   * - Comparator input noise density (datasheet_noise.png)
     - ``signoff sim benches/datasheet.toml noise``, an estimate
     - extracted core
   * - Whole circuit at tt (system_tt.png)
     - ``make plots``, the ``system`` bench at tt
     - extracted core
   * - Whole circuit at 500 kb/s, tt (system_500k_tt.png)
     - ``make plots``, the ``system_500k`` bench at tt
     - extracted core
   * - Transmitter at tt (lmod_edges_tt.png)
     - ``make plots``, the ``lmod_edges`` bench at tt
     - extracted blocks
   * - Core layout (sawdem_core_layout.png)
     - ``make layout-plot``
     - layout
   * - Whole IP layout (sawdem_layout.png)
     - ``make layout-plot``
     - layout

``make datasheet`` repeats the runs of benches/datasheet.toml and the
generator, in about 25 minutes. ``tclsh scripts/datasheet.tcl`` alone reads
the sign-off folders in build/signoff and leaves a curve whose runs are
absent as it is.

.. image:: sweeps.png

.. image:: datasheet_edge.png

.. image:: datasheet_offset.png

.. image:: datasheet_clock.png

.. image:: datasheet_supply.png

.. image:: system_tt.png

.. image:: system_500k_tt.png

.. image:: lmod_edges_tt.png

.. image:: sawdem_core_layout.png

.. image:: sawdem_layout.png

Comparator noise
----------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. The figures below are therefore estimates from a small-signal
``.noise`` analysis at one operating point (benches/noise.sp). They leave out
noise folded down by the carrier and the effect of the clocked logic.

The comparator runs with hysteresis off, hold low and the trim at code 16.
Its input is held at the trip point, found by bisection, so that the first
stage is balanced and the output sits at mid-rail. The noise at the output is
referred to its input through the comparator's gain at 1 kHz, which weights it
by the comparator's own band. For the path ahead of it, hp is freed and its
level is set by a small current into the high-pass summing node, so the noise
at hp holds the high-pass amplifier, its feedback resistor and the envelope
path, weighted by the same band. Both are integrated from 1 kHz to 10 GHz.
Noise below 1 kHz acts as a slow drift of the offset. The figure noise_mv is
their root-sum-square, which the design keeps under 0.5 mV rms at every
corner, a small share of the hysteresis.

.. include:: datasheet_table.rst
   :start-after: .. noise estimate

.. image:: datasheet_noise.png
