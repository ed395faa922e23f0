# sawdem

sawdem is the in-band data demodulator of a wireless-power receiver on SKY130. It recovers 250 kb/s Manchester ASK, or 500 kb/s with rate_logic high, at a modulation index of 20% from a coil carrying a 20 to 40 MHz carrier of 1 to 5 V peak at each terminal, and squares the carrier into a clock for the trim logic. After power-on reset the logic trims the comparator offset by a successive-approximation search during the first unmodulated carrier interval. A load modulator on each coil terminal sends data back to the transmitter while tx_logic is high.

```
 ac1 ─┬─ atten ── a1 ──┐                                   trim[4:0], hold, hyst_en
      │                ├─ peak ── env ── hpf ── hp ── comp ─┬──────── data
 ac2 ─┼─ atten ── a2 ──┘   (SF x2, bleed,  (gain -4,  │     │
      │                     2 x RC low-pass) one pole) vref ─ ref  └─ comp_out ─┐
      ├── a1 ── clksq ── clk ──────────────────────────────────────── cal (SV logic, /16)
      └── lmod x2 (1.6 pF switched to vss) ── tx ────────────────────── tx_logic (also to cal)
```

Each coil terminal is divided by 7 in a MIM attenuator. A full-wave source-follower peak detector and two RC low-pass sections give the envelope. An active high-pass, a one-stage amplifier with a gain of -4 set by a ratio of MIM units and a single pole, turns each envelope edge into a pulse about a buffered mid-rail reference at hp. hp moves against the envelope, so it drives the comparator's inverting input, and the comparator's hysteresis holds the chip level between pulses. While the trim search runs, hp rests at the reference plus the amplifier's own offset, so the search nulls both offsets (a departure from the specification's wording, explained in [doc/design_review.rst](doc/design_review.rst)). A 5-bit current DAC trims the comparator offset. The carrier squarer is a self-biased inverter with a Schmitt stage, so it stays still until a carrier arrives.

With rate_logic high, transmission gates give each low-pass section an equal resistor in parallel and cut the high-pass feedback resistor to 0.31 of its length, so 1 us chips reach the comparator in time for a sample at each chip's centre plus 0.5 us. No resting level moves, so the rate can change on the idle carrier. Each load modulator (sawdem_lmod) switches two 3.2 pF MIM capacitors in series from its pad to vss through a g5v0d10v5 cascode, which detunes the coil's tank and lowers the pad amplitude by 12% or more on the testbench coil, a Q 30 tank of 100 pF on each terminal tuned for 0.5 pF of load. The depth depends on the tank's capacitance and tuning, and a tank tuned to resonance with the IP attached gives less, so check it on your own coil. The trim logic holds off its search while tx_logic is high.

## Results

Figures come from `signoff run` of signoff/sawdem.toml, signoff/sawdem_top.toml and the block configurations signoff/sawdem_core.toml, sawdem_atten.toml, sawdem_ref.toml, sawdem_clksq.toml and sawdem_lmod.toml at the four corners of the locked limits: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Every analog block is simulated from its extracted layout (capacitance only): the core (peak detector, high-pass amplifier, comparator and trim DAC), the attenuators, the reference, the clock squarer and the load modulators. The interface cells are the PDK's buf_2 from its netlists. The wiring between the blocks is extracted only in the whole IP's own configuration, signoff/sawdem_top.toml, whose row decodes the 8-chip pattern on the extracted top level. The model rows come from the real-number model (model/sawdem_model.sv), whose parameters the model bench takes from block runs on the extracted core at the same corner, and the logic rows from the RTL and from sawdem_cal routed by the stock OpenROAD flow. The last column gives the worst corner or the range over the runs. [doc/datasheet.rst](doc/datasheet.rst) has every row with its minimum, typical and maximum, and a guide to using the IP.

| row | limit | result | where |
|---|---|---|---|
| chip errors, 20 MHz, 1 V peak (function_tt, decode_20m) | 0 | 0 | every corner |
| chip errors of the 8-chip pattern on the whole extracted IP, wiring included (own row ip_function, signoff/sawdem_top.toml) | 0 | 0 | every corner |
| calibration time, 20 MHz | 10 us at most | 6.46 us | ss_cold |
| chip errors, 40 MHz, 5 V peak (decode_40m) | 0 | 0 | tt |
| supply current, 40 MHz, bias included (power) | 260 uA at most | 113 uA | tt, 5 V peak (110 uA at 1 V) |
| edge delay | 700 ns at most | 336 ns | ss_hot, 40 MHz, 1 V |
| edge asymmetry | 200 ns at most | 91 ns | ss_hot, 40 MHz, 5 V |
| offset after trim, referred to hp's resting level, 30 mismatch samples | 3 mV at most | 1.42 mV | tt, sample 18 |
| offset after trim, the same samples (own row offset_design) | 2 mV at most | 1.42 mV | tt, sample 18 |
| untrimmed offset sigma (stretch) | none | 1.19 mV | tt, 30 samples |
| trim half-range | 0 at least | 11.0 mV | ss_cold |
| trim range over untrimmed sigma (goal) | 4 at least | 9.2 | ss_cold range, tt sigma |
| trim range over untrimmed sigma (own goal trim_cover_sigma_design) | 5 at least | 9.2 | ss_cold range, tt sigma |
| hysteresis, static | 8 to 24 mV | 12.2 to 17.0 mV | ff_hot to ss_hot |
| clock duty cycle | 45 to 55% | 48.7 to 53.1% | ff_hot to ss_cold |
| clock start-up | 5 us at most | 2.76 us | ss_cold |
| reference buffer phase margin | 45 deg at least | 93.0 deg | ss_cold |
| core edge delay, a1 and a2 driven through the attenuator impedance (core configuration) | 700 ns at most | 335 ns | ss_hot, extracted core alone |
| high-pass amplifier phase margin with its input network and the comparator, in decode and through the reset switch (hpf_stability, hpf_hold_stability) | 45 deg at least | 119.3 and 112.6 deg | ss_cold and ss_hot |
| edge delay, a fall 2 us after a rise (own row edge_delay_2us) | 700 ns at most | 505 ns | ss_hot, 40 MHz, 1 V |
| chip errors of the 12-chip message (bits 0 1 1 0 0 1) sent after the 8-chip pattern and 10 us of idle, and idle edges after both (own rows decode_12, idle_after_patterns) | 0 | 0 and 0 | every corner |
| weakest hp excursion past its resting level, 20 MHz, 1 V (own row hp_edge_budget) | 23.0 mV at least | 41.8 mV | ss_hot |
| the same for the 12-chip message (own row hp_edge_budget_12) | 23.0 mV at least | 35.3 mV | ss_hot |
| supply current, 20 MHz, 1 V peak, bias included (own row supply_20m) | 130 uA at most | 121 uA | ff_hot |
| chip errors with the trim forced off null by the steps nearest 3 mV, both signs (own rows) | 0 | 0 | ss_cold and ss_hot (4 steps), ff_hot (3 steps) |
| largest voltage on one MIM unit, 5.5 V on the pads (own row) | 5.0 V at most | 3.44 V | ff_hot |
| clock edges before a late carrier, with injected noise (own row) | 0 | 0 | every corner |
| model edge delay against the transistors, same corner (model_agreement) | 15% at most | 6.0% | tt |
| model at 10% index, 64 chips (stretch) | 0 | 0 | every corner |
| model at 500 kb/s with rate high, 64 chips (stretch) | 0 | 0 | every corner, parameters fitted with rate high |
| logic bench failures around the model (logic_bench) | 0 | 0 | RTL, Verilator |
| outputs unknown after reset (logic_reset) | 0 | 0 | RTL, Icarus |
| router and DRC violations of the stock flow (logic_route) | 0 | 0 | routed logic |
| worst slack, slow and fast, 5% derate (logic_slack) | 0 ns at least | 0.163 ns | routed logic, hold at fast |
| supply current with the logic's share from the flow (goal) | 260 uA at most | 158 uA | tt |
| model chip errors, the 8-chip pattern, the 12-chip message, six 0 bits, the 64-chip pattern, and 64 chips with the offset forced to -3 and +3 mV (own rows) | 0 | 0 | every corner |
| model edge delay, from the blocks that set it (own row model_edge_delay, bench model_edge) | 700 ns at most | 414 ns | ss_hot |
| edge delay with rate high, a fall 1 us after a rise, 20 MHz, 1 V (own row edge_delay_1us) | 450 ns at most | 317 ns | ss_hot |
| carrier ripple at hp with rate high, 5 V, 20 MHz (own row ripple_500k) | 6 mV at most | 5.70 mV | ff_hot |
| chip errors of the 12-chip message at 500 kb/s, rate high from power-up, with the logic (own row system_500k) | 0 | 0 | every corner |
| chip errors and data edges when the rate changes on the idle carrier 2 us before bits 1 0 0 1 at the new rate, both directions (own rows rate_change, rate_change_edges) | 0 | 0 and 0 | tt and ss_hot |
| model with rate high against the transistors (own row model_agreement_500k) | 15% at most | 7.6% | ff_hot |
| model with rate high, the 12-chip message and 64 chips with -3 and +3 mV left after trim, at 500 kb/s (own rows) | 0 | 0 | every corner |
| pad amplitude change from tx low to tx high on the testbench coil, 1 V peak, 20 and 40 MHz (own row lmod_depth) | 10% at least | 12.4% | ff_hot, 20 MHz |
| the same at 5 V peak (own row lmod_depth_5v) | 10% at least | 13.3% | ff_hot, 20 MHz |
| clock duty cycle with tx high, 1 and 5 V, 20 and 40 MHz (own row lmod_duty) | 45 to 55% | 48.4 to 53.9% | ff_hot to ss_cold |
| largest voltage on one detuning MIM unit, 5.5 V on the pads, vdd 1.98 V, tx turned off at eight phases (own row lmod_mim_rating) | 5.0 V at most | 2.77 V | ff_hot |
| largest drain-source, drain-body and gate-drain voltage of the cascode (own rows lmod_upper_ds, _db, _gd) | 10.5 V at most | 7.76, 7.76 and 7.96 V | ss_cold, ss_cold, ss_hot |
| largest gate-source voltage of the cascode and of the switch (own rows lmod_upper_gs, lmod_lower_gs) | 5.5 V at most | 2.80 and 1.98 V | ss_cold |
| largest drain-source, drain-body and gate-drain voltage of the switch (own rows lmod_lower_ds, _db, _gd) | 10.5 V at most | 2.29 V | ss_hot |
| mean junction current into a pad with tx low, 5.5 V (own row lmod_junction) | 1 uA at most | 0.074 uA | ff_hot |
| pad amplitude settled within 10% after each tx edge at 250 kb/s (own row lmod_settle) | 1.8 us at most | 1.60 us | ff_hot |
| missing clock cycles through tx edges (own row lmod_clock_gaps) | 0 | 0 | every corner |
| switch node's swing with tx high, 5.5 V at 40 MHz, block alone (switch_hold, signoff/sawdem_lmod.toml) | 0.5 V at most | 0.44 V | ss_hot |

Some of the project's own figures from the same run, which are not rows:

| figure | result | note |
|---|---|---|
| hp_edge_mv | 41.8 (ss_hot) to 46.4 mV (ss_cold) | weakest excursion of hp past its resting level at a chip change, 20 MHz, 1 V, no mismatch |
| supply_ua, 20 MHz, 1 V | 105 (tt), 93.1 (ss_cold), 96.3 (ss_hot), 121 uA (ff_hot) | whole circuit with the bias input; the squarer alone draws 19 uA at ff_hot (`clock`, 20 MHz, 1 V) |
| hp_rest_mv | 0.96 mV sigma over the 30 samples | hp's resting level less vref, the high-pass amplifier's own offset |
| rate_change_mv | 0.09 to 0.13 mV | hysteresis change when the ramp rate halves |
| lsb_mv | 0.73 (ss_cold) to 0.92 mV (ff_hot) | trim step at the comparator input |
| ripple_mv | 2.37 mV at ff_hot and 1.56 mV at tt, 20 MHz, 5 V | carrier ripple at hp, above the plan's 1 mV (see the design notes); with rate high 5.70 and 3.08 mV (row ripple_500k) |
| hp_edge_mv at 500 kb/s | 24.5 (ss_hot) to 28.3 mV (ss_cold) | the same excursion in the 12-chip message of `system_500k`, rate high |

A whole-circuit run at 5.5 V peak, 40 MHz and ff_hot (system_40m, extracted core, outside CI) decodes with no chip error, and hp clips at the rails there and recovers through the feedback resistor.

The model's sweeps of chip errors against index, carrier, input level, data rate, hysteresis and the offset left after trim are in [doc/sweeps.rst](doc/sweeps.rst). The 500 kb/s stretch row is met with rate high at every corner. With rate low the model loses 1 to 10 chips of 64 at 500 kb/s (doc/sweeps.rst), and with rate high at 500 kb/s it starts to lose chips below 12.5% index at ss_hot. Every row of the crossing benches holds at every crossing of the specification's ranges, with 10.2 mV of hysteresis and a duty cycle of 45.7% at fs, 1.62 V and 85 C the lowest, see [doc/crossings.rst](doc/crossings.rst). How the gain and the time constant of the high-pass were chosen on the model is in [doc/design_notes.rst](doc/design_notes.rst).

![Whole circuit at tt: carrier amplitude, hp less vref, and data](doc/system_tt.png)

The plot shows the `system` run at tt on the extracted core, made with `make plots` (it needs gnuplot): the 8-chip pattern, 10 us of unmodulated carrier, the 12-chip message and its idle. hp swings against the carrier, about 40 to 70 mV at each chip change, and decays toward its resting level between them.

The core layout is 177.5 um by 216.2 um (38,371 um2), drawn by layout/sawdem_core.tcl from the PDK's device generators: the followers in an isolated p-well, the MIM and poly resistor units, the two 500 kb/s resistors under the right hold capacitor with their transmission gates and inverter in a tier below it, the feedback resistor's tap at its 86th of 125 segments with its gate in the high-pass tier, the high-pass amplifier's input pair as a common centroid with dummies and its five MIM units (four for Cin, one for Cf) in one row over the folded feedback resistor, the comparator's input pair as a common centroid with dummies, its loads matched side by side with dummies, and the DAC's unit stacks in a common-centroid array with dummies, inside guard rings. It is clean in DRC (KLayout and Magic) and LVS (Netgen).

![Core layout](doc/sawdem_core_layout.png)

Each block drawn apart from the core has a configuration of its own, signoff/sawdem_BLOCK.toml, with DRC, LVS, extraction and one row on the block alone:

| block | script | size | matching | row on the block alone | DRC and LVS |
|---|---|---|---|---|---|
| sawdem_atten | layout/sawdem_atten.tcl | 254.0 x 54.5 um (13,843 um2) | five MIM units in one row about a common centroid, a dummy unit at each end | gain from the pad at 20 MHz, 0.1416 to 0.1427 (1/7 within 3%) | clean |
| sawdem_ref | layout/sawdem_ref.tcl | 102.6 x 69.9 um (7,169 um2) | the divider as 16 units of 25 um between dummies with R1's halves at both ends of R2, the input pair ABBA between dummies, the loads side by side | phase margin with a load for the core and the attenuators, 95.7 to 97.1 deg (45 at least) | clean |
| sawdem_clksq | layout/sawdem_clksq.tcl | 94.0 x 34.8 um (3,271 um2) | the input's coupling capacitor, bias resistor and first inverter on one side of the vss rail and the dummy load on a2 as their mirror image, so the two coil terminals see the same load | duty cycle at 40 MHz and 1 V, driven through the attenuator's output impedance, 49.1 to 53.1% (45 to 55) | clean |
| sawdem_lmod | layout/sawdem_lmod.tcl | 94.5 x 66.0 um (6,237 um2) | the four MIM units in two columns, CA's pair on the pad side and CB's on the switch side, the cascode in its own deep n-well and the switch in a guard ring | switch node's swing with tx high, 5.5 V at 40 MHz on the pad, 0.17 to 0.44 V (0.5 V at most) | clean |

The whole IP is 586.0 um by 216.2 um (126,679 um2), drawn by layout/sawdem.tcl from the blocks' streams and eleven kit buffers (sky130_fd_sc_hd__buf_2) with their taps. The attenuators lie along the bottom and top edges with their pads on the edge, the reference and the clock squarer between them, and the core on the right. The two load modulators sit left of the attenuators, their pads joined to the attenuators' pads on metal3 along the edges, their vss on a metal4 strap along the bottom edge to the vss trunk, and tx and vdd in a channel at their right and left. a1 and a2 run on metal4 from the attenuators' outputs to the squarer and to the core's left edge, above the reference and away from every other signal, and cross only the supplies and the attenuators' bias. A grounded metal4 sheet covers hp inside the core, from the comparator's input up to the high-pass. The bias, reference and control wiring runs in a channel between the left blocks and the core on metal2 and metal3, with the control buffers in one row at its foot, so every pin but clk_logic (left edge) and ac1 (top edge) is on the bottom edge. Its configuration, signoff/sawdem_top.toml, holds DRC (KLayout and Magic), LVS (Netgen) against the blocks' netlists and spice/sawdem.spice, extraction, the LEF that Magic writes (build/layout/sawdem.lef) and one row on the whole extracted IP, the 8-chip pattern with the logic in d_cosim at every corner (bench `ip_system`). In its run by `signoff run signoff/sawdem_top.toml` the whole extracted IP decodes the pattern with no chip error at all four corners, the trim search ends 6.46 us after reset release, and the weakest hp excursion is 41.6 mV (ss_hot), where the `system` run on the blocks' own extractions gives 41.8 mV. Each corner takes about 111 CPU seconds.

![Whole IP layout](doc/sawdem_layout.png)

Rows that are not met or not built yet stand in [signoff/pending](signoff/pending), with their reasons. CI prints that list on every run.

## Getting started

You need the machine's EDA tools on PATH (ngspice 45 with vlnggen, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD, tclsh with tcltest and tcllib, and gnuplot for the plots), the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`). The project also needs `signoff`, the sign-off command installed on this machine. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the whole circuit at the typical corner, which prints its chip errors and calibration time:

```
make demo
```

Run every test and the whole sign-off, as CI does:

```
make check
```

`.ci/run` installs the Debian packages it needs, runs `make check`, and prints `signoff/pending`, the time of each bench, their sum over every configuration and the faults' wall time. On a clean clone with an empty HOME and 8 cores it took 1,217 s, with every configuration at `SIGNOFF PASS`. Its bench times, in CPU seconds, are the budget that each later block is held to:

| bench class | benches | runs | CPU s | budget |
|---|---|---|---|---|
| whole circuit at 250 kb/s | system, system_40m, system_forced | 12 | 1,939 | 3,000 |
| edge | edge | 16 | 980 | 1,000 |
| offset | offset | 30 | 540 | 750 |
| model, with its rate-high fits | model, model_edge | 8 | 452 | 700 |
| the rest | clock, clock_late, hpf_loop, hyst, logic_bench, logic_flow, overdrive, ref_loop, startup, trim, core_edge | 50 | 502 | 550 |
| drawn blocks and the whole IP | atten_ratio, ref_alone, clksq_duty, lmod_alone, ip_system | 20 | 455 | 1,500 |
| 500 kb/s mode | edge_500k, system_500k, rate_change | 16 | 1,090 | 1,200 |
| transmitter | lmod_depth, lmod_edges, lmod_stress | 24 | 1,398 | 1,300 |
| all | | 176 | 7,356 | 7,500 |
| faults, wall time | hysteresis_loads, logic_sense, bleed_long, rate_switch_phase, input_pair_swap, clamp_gate_drain | 6 | 122 | 240 |

The 500 kb/s mode added 1,090 CPU s in its own benches and about 160 s in the model bench's rate-high fits. The transmitter's rows took 1,398 CPU s, 98 s over their share, and the two load modulators in every whole-circuit deck made the benches that were there about 410 CPU s slower (system, edge and ip_system). The sum stays within the 7,500 CPU s of the whole budget, which is about an hour on 2 cores. A later clean-clone run of the same benches, after changes that leave every figure as it was, printed 8,840 CPU s in 1,434 s. Benches that no change touched slowed by the same factor (offset from 540 to 717 s, logic_flow from 119 to 133 s), and a reference run of `hyst` at the four corners took 88 s against 60 s, so the host was slower then. The times are wall times of each run.

Some runs are too long for CI and are recorded in doc/ instead:

| target | runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at corners that cross the specification's ranges, `CROSSING_CORNERS` corners at a time (default 3) | [doc/crossings.rst](doc/crossings.rst) |
| `make mismatch` | `hyst`, `trim` and `clock` with 30 mismatch samples at tt | [doc/mismatch.rst](doc/mismatch.rst) |
| `make long` | a 20-chip pattern that leaves idle with a single low chip, at `CORNER` (default ff_hot) | [doc/design_review.rst](doc/design_review.rst), row D2 |
| `make layout-plot` | the layout pictures, with `$PYTHON_EXE` (KLayout's Python module) | doc/sawdem_core_layout.png, doc/sawdem_layout.png |
| `make sweeps` | the model bench at every locked corner with its sweeps of index, carrier, input level, data rate, hysteresis and offset left after trim (needs gnuplot) | [doc/sweeps.rst](doc/sweeps.rst) |
| `make datasheet` | the edge, clock and noise runs of benches/datasheet.toml, then scripts/datasheet.tcl on the last sign-off run (needs gnuplot, about 6 minutes on 8 cores) | [doc/datasheet.rst](doc/datasheet.rst) |
| `make flow` | the stock OpenROAD flow on sawdem_cal, in build/flow | the logic_flow figures |

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells: sawdem_atten, sawdem_peak, sawdem_hpf, sawdem_ref, sawdem_comp, sawdem_trimdac, sawdem_clksq, sawdem_lmod |
| spice/ | sawdem_core (peak, hpf, comp, trimdac), sawdem (whole circuit with its interface cells), sawdem_logic (d_cosim) |
| layout/ | Magic Tcl scripts that draw sawdem_core, sawdem_atten, sawdem_ref, sawdem_clksq, sawdem_lmod and the top level, sawdem |
| rtl/ | sawdem_cal trim sequencer and its d_cosim wrapper |
| model/ | real-number model of the analog path around sawdem_cal, and the model bench: its block decks and characterisation script |
| flow/ | OpenROAD flow configuration, SDC and flow script for sawdem_cal |
| benches/ | ngspice decks, one per bench, and the coil model |
| scripts/ | Tcl measurement library and the post scripts of the benches |
| signoff/ | locked limits copy, the whole-circuit and core configurations, pending list |
| tests/ | tcltest tests of the measurement library, logic testbench and reset bench, planted faults |
| doc/ | datasheet, design review, design notes, crossing, mismatch and sweep records, plots |

## Ports

| port | direction | description |
|---|---|---|
| ac1, ac2 | in | coil terminals, 1 to 5 V peak, 5.5 V at most |
| data | out | recovered chips, high for the unmodulated carrier |
| clk_logic | out | squared carrier through a kit buffer, to the logic |
| comp_logic | out | comparator output through a kit buffer, to the logic |
| trim4_logic to trim0_logic, hold_logic, hyst_en_logic | in | logic outputs, buffered by kit cells into the analog blocks |
| rate_logic | in | low for 250 kb/s, high for 500 kb/s, through a kit buffer; change it on the unmodulated carrier only |
| tx_logic | in | high switches 1.6 pF onto each coil terminal through a kit buffer (back-channel load modulation); data is not valid while it is high |
| ibias | in | 10 uA bias current into a diode-connected NMOS |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trim sequence

The logic runs on the recovered clock divided by 16 (one tick is 0.8 us at 20 MHz). comp_out and tx pass two synchronising flops each.

| state | hold | hyst_en | trim | leaves when |
|---|---|---|---|---|
| reset | 0 | 1 | 16 | rst_n rises, and tx has been low for 11 ticks since it last fell |
| settle | 1 | 0 | 16 | next tick |
| search, bit 4 to 0 | 1 | 0 | bit set, kept if comp_out is low | one tick each |
| push | 1 | 0 | 31 | next tick |
| latch | 1 | 1 | 31 | next tick |
| release | 0 | 1 | result | cal_done rises and stays |

A result of 0 or 31 means the offset was out of range. The part still decodes if it can.

tx high in settle, search, push or latch sends the logic back to reset at once. After reset with tx low, the count of 11 ticks is already full, so the search starts as before. 11 ticks of tx low are 4.4 us or more at 40 MHz, longer than any gap inside a back-channel message. Once cal_done is high, tx changes nothing.
