Rows of signoff/sawdem.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/sawdem.toml`` at the locked corners tt, ss_cold, ss_hot, ff_hot. Min and max are taken over every corner, swept parameter and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 10 8 6 17 12

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Bench and netlist
     - Status
   * - ``function_tt``: whole circuit and logic, 20 MHz, 1 V peak, 20% index: chip errors after calibration
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``system``, extracted blocks
     - met
   * - ``decode_20m``: whole circuit and logic, 20 MHz, 1 V peak, 20% index: chip errors after calibration
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``system``, extracted blocks
     - met
   * - ``calibration``: reset release to the end of the trim search, 20 MHz carrier
     - at most 10
     - 6.46
     - 6.46
     - 6.46
     - us
     - ``system``, extracted blocks
     - met
   * - ``decode_40m``: whole circuit and logic, 40 MHz, 5 V peak, 20% index: chip errors after calibration
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``system_40m``, extracted blocks
     - met
   * - ``power``: mean supply current with a 40 MHz carrier, bias input included
     - at most 260
     - 109
     - 109 to 113
     - 113
     - uA
     - ``system_40m``, extracted blocks
     - met
   * - ``edge_delay``: envelope step at the pads to the data output, the slower of rise and fall
     - at most 700
     - 116
     - 155 to 217
     - 336
     - ns
     - ``edge``, extracted blocks
     - met
   * - ``edge_asymmetry``: magnitude of rise delay less fall delay
     - at most 200
     - 2.11
     - 31.6 to 51.2
     - 90.9
     - ns
     - ``edge``, extracted blocks
     - met
   * - ``offset``: magnitude of the threshold midpoint after the trim search, fixed-seed mismatch
     - at most 3
     - 0.0171
     - 0.0171 to 1.42
     - 1.42
     - mV
     - ``offset``, extracted blocks
     - met
   * - ``offset_untrimmed_sigma``: spread of the threshold midpoint before trim; bound by the goal trim_cover_sigma
     - none
     - 1.19
     - 1.19
     - 1.19
     - mV
     - ``offset``, extracted blocks
     - measured (stretch)
   * - ``trim_range``: smaller of the two trip-point shifts at codes 0 and 31 from the trip point at code 16, input-referred; negative if the DAC acts the wrong way
     - at least 0
     - 11.0
     - 12.5
     - 13.8
     - mV
     - ``trim``, extracted blocks
     - met
   * - ``trim_cover_sigma`` (goal): spec.trim_range / spec.offset_untrimmed_sigma
     - at least 4
     - 9.22
     -
     - 9.22
     -
     - from the rows above
     - met
   * - ``hysteresis``: upper less lower threshold with hysteresis enabled
     - 8 to 24
     - 12.2
     - 15.7
     - 17.0
     - mV
     - ``hyst``, extracted blocks
     - met
   * - ``clock_duty``: high time over period of the recovered clock
     - 45 to 55
     - 48.7
     - 49.8 to 51.0
     - 53.1
     - %
     - ``clock``, extracted blocks
     - met
   * - ``clock_startup``: supply at 90% to sixteen clock periods in a row within the duty limits, 1 V peak
     - at most 5
     - 1.40
     - 1.86
     - 2.76
     - us
     - ``startup``, extracted blocks
     - met
   * - ``ref_stability``: phase margin of the mid-rail reference buffer with its load
     - at least 45
     - 93.0
     - 93.1
     - 94.4
     - deg
     - ``ref_loop``, extracted blocks
     - met
   * - ``hpf_stability``: phase margin of the high-pass amplifier's loop with its input network and the comparator as load, decode
     - at least 45
     - 119
     - 122
     - 123
     - deg
     - ``hpf_loop``, extracted blocks
     - met
   * - ``hpf_hold_stability``: phase margin of the high-pass amplifier as a follower through its reset switch, during the search
     - at least 45
     - 113
     - 113
     - 115
     - deg
     - ``hpf_loop``, extracted blocks
     - met
   * - ``model_agreement``: model edge delay against the transistors at the same corner, worse of rise and fall
     - at most 15
     - 4.08
     - 6.05
     - 6.05
     - %
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``stretch_depth``: model at 10% index
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met (stretch)
   * - ``stretch_rate``: model at 500 kb/s
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met (stretch)
   * - ``logic_bench``: self-checking bench around the model, Verilator
     - at most 0
     - 0
     - 0
     - 0
     - checks
     - ``logic_bench``, RTL
     - met
   * - ``logic_reset``: outputs unknown after reset, Icarus
     - at most 0
     - 0
     - 0
     - 0
     - outputs
     - ``logic_bench``, RTL
     - met
   * - ``logic_route``: router and DRC violations of the stock flow
     - at most 0
     - 0
     - 0
     - 0
     - markers
     - ``logic_flow``, routed logic (OpenROAD)
     - met
   * - ``logic_slack``: worst setup or hold slack at the slow and fast corners, 5% derate
     - at least 0
     - 0.163
     - 0.163
     - 0.163
     - ns
     - ``logic_flow``, routed logic (OpenROAD)
     - met
   * - ``mim_rating``: largest voltage across one MIM unit of the attenuator, 5.5 V on the pads
     - at most 5.0
     - 3.22
     - 3.33
     - 3.44
     - V
     - ``overdrive``, extracted blocks
     - met
   * - ``clock_idle``: clock edges before a late carrier, with three times the estimated input noise injected
     - at most 0
     - 0
     - 0
     - 0
     - edges
     - ``clock_late``, extracted blocks
     - met
   * - ``decode_trim_off_ss_cold``: whole circuit, 20 MHz, 1 V peak, trim forced 4 steps (lsb_mv 0.73) either side of its searched null: chip errors
     - at most 0
     - 0
     -
     - 0
     - chips
     - ``system_forced``, extracted blocks
     - met
   * - ``decode_trim_off_ss_hot``: whole circuit, 20 MHz, 1 V peak, trim forced 4 steps (lsb_mv 0.86) either side of its searched null: chip errors
     - at most 0
     - 0
     -
     - 0
     - chips
     - ``system_forced``, extracted blocks
     - met
   * - ``decode_trim_off_ff_hot``: whole circuit, 20 MHz, 1 V peak, trim forced 3 steps (lsb_mv 0.92) either side of its searched null: chip errors
     - at most 0
     - 0
     -
     - 0
     - chips
     - ``system_forced``, extracted blocks
     - met
   * - ``hp_edge_budget``: weakest hp excursion past its resting level at a chip change, 20 MHz, 1 V peak: twice half the largest static hysteresis over the corners (17.0 mV, ss_hot) plus 3 mV of offset
     - at least 23.0
     - 41.8
     - 44.7
     - 46.4
     - mV
     - ``system``, extracted blocks
     - met
   * - ``decode_12``: whole circuit and logic, 20 MHz, 1 V peak, 20% index, the 12-chip message of bits 0 1 1 0 0 1 after the 8-chip pattern and 10 us of idle, which starts with bit 0 and holds single and double chips of both levels: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``system``, extracted blocks
     - met
   * - ``hp_edge_budget_12``: weakest hp excursion past its resting level at a chip change of the 12-chip message, 20 MHz, 1 V peak, with the budget of hp_edge_budget
     - at least 23.0
     - 35.3
     - 41.7
     - 41.7
     - mV
     - ``system``, extracted blocks
     - met
   * - ``idle_after_patterns``: data edges in the 10 us of unmodulated carrier after the 8-chip pattern and in the 10 us after the 12-chip message, each idle read from its first sampling point, 1.5 us after the last chip, where data low counts as an edge
     - at most 0
     - 0
     - 0
     - 0
     - edges
     - ``system``, extracted blocks
     - met
   * - ``edge_delay_2us``: envelope step at the pads to data, for a fall 2 us after a rise (Manchester's shortest interval)
     - at most 700
     - 186
     - 250 to 325
     - 505
     - ns
     - ``edge``, extracted blocks
     - met
   * - ``edge_delay_1us``: rate high, 20 MHz, 1 V peak: envelope step at the pads to data for a fall 1 us after a rise, so the data of a 1 us chip is valid by its sampling point with the coil's envelope delay
     - at most 450
     - 154
     - 201
     - 317
     - ns
     - ``edge_500k``, extracted blocks
     - met
   * - ``ripple_500k``: rate high, 5 V peak, 20 MHz: carrier ripple at hp, peak to peak; half of it and the 2 mV design offset stay within half of the lowest hysteresis at any crossing (10.2 mV)
     - at most 6
     - 1.56
     - 3.08
     - 5.70
     - mV
     - ``edge_500k``, extracted blocks
     - met
   * - ``system_500k``: whole circuit and logic, rate high from power-up, 20 MHz, 1 V peak, 20% index, the 12-chip message of bits 0 1 1 0 0 1 in 1 us chips: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``system_500k``, extracted blocks
     - met
   * - ``rate_change``: whole circuit and logic, 20 MHz, 1 V peak, calibrated at one rate, rate changed on the idle carrier 2 us before bits 1 0 0 1 sent at the other rate, both directions: chip errors
     - at most 0
     - 0
     - 0 to 0
     - 0
     - chips
     - ``rate_change``, extracted blocks
     - met
   * - ``rate_change_edges``: data edges from the rate change on the idle carrier to the first chip, both directions
     - at most 0
     - 0
     - 0 to 0
     - 0
     - edges
     - ``rate_change``, extracted blocks
     - met
   * - ``offset_design``: magnitude of the threshold midpoint after the trim search, fixed-seed mismatch; the design's own bound inside the limit's 3 mV
     - at most 2
     - 0.0171
     - 0.0171 to 1.42
     - 1.42
     - mV
     - ``offset``, extracted blocks
     - met
   * - ``supply_20m``: mean supply current of the whole circuit with the bias input, 20 MHz, 1 V peak, over the 8-chip pattern
     - at most 130
     - 93.1
     - 105
     - 121
     - uA
     - ``system``, extracted blocks
     - met
   * - ``lmod_depth``: fall of the pad amplitude when tx rises, whole circuit on the testbench coil (a Q 30 tank of 100 pF on each terminal, tuned for 0.5 pF of load; a tank tuned with the IP attached gives less), 1 V peak, the smaller of the two pads
     - at least 10
     - 12.4
     - 15.4 to 15.8
     - 19.3
     - %
     - ``lmod_depth``, extracted blocks
     - met
   * - ``lmod_duty``: high time over period of clk_logic with tx high, whole circuit on the Q 30 coil
     - 45 to 55
     - 48.4
     - 49.9 to 50.0
     - 53.9
     - %
     - ``lmod_depth``, extracted blocks
     - met
   * - ``lmod_depth_5v``: fall of the pad amplitude when tx rises, whole circuit on the testbench coil (a Q 30 tank of 100 pF on each terminal, tuned for 0.5 pF of load; a tank tuned with the IP attached gives less), 5 V peak, the smaller of the two pads
     - at least 10
     - 13.3
     - 16.3 to 16.8
     - 20.3
     - %
     - ``lmod_depth``, extracted blocks
     - met
   * - ``lmod_mim_rating``: largest voltage across one detuning MIM unit, 5.5 V on the pads, vdd 1.98 V, tx turned off at eight phases of the carrier
     - at most 5.0
     - 2.73
     - 2.75
     - 2.77
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_upper_ds``: largest drain to source voltage of the cascode device MU, the same run
     - at most 10.5
     - 7.71
     - 7.74
     - 7.76
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_upper_db``: largest drain to body voltage of MU, whose isolated p-well is its source, the same run
     - at most 10.5
     - 7.71
     - 7.74
     - 7.76
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_upper_gd``: largest gate to drain voltage of MU, within the extended drain's rating, the same run
     - at most 10.5
     - 7.79
     - 7.89
     - 7.96
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_upper_gs``: largest gate to source and body voltage of MU, across its 5 V gate oxide, the same run
     - at most 5.5
     - 2.62
     - 2.71
     - 2.80
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_lower_ds``: largest drain to source voltage of the switch ML, the same run
     - at most 10.5
     - 2.19
     - 2.24
     - 2.29
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_lower_db``: largest drain to body voltage of ML, body on vss, the same run
     - at most 10.5
     - 2.19
     - 2.24
     - 2.29
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_lower_gd``: largest gate to drain voltage of ML, the same run
     - at most 10.5
     - 2.19
     - 2.24
     - 2.29
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_lower_gs``: largest gate to source and body voltage of ML, the same run
     - at most 5.5
     - 1.98
     - 1.98
     - 1.98
     - V
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_junction``: mean current into either pad over 20 carrier periods, tx low and settled, 5.5 V, 20 MHz: 1 uA takes at most 11 uW from the tank, under 0.1% of its loss at 5.5 V
     - at most 1
     - 0.0384
     - 0.0469
     - 0.0739
     - uA
     - ``lmod_stress``, extracted blocks
     - met
   * - ``lmod_settle``: pad amplitude within 10% of its step after each tx edge, Manchester chips of 2 us, 20 MHz, 1 V peak: settled 0.2 us before the chip ends, where the far end samples it
     - at most 1.8
     - 1.55
     - 1.55
     - 1.60
     - us
     - ``lmod_edges``, extracted blocks
     - met
   * - ``lmod_clock_gaps``: clk_logic periods missing or split through the tx edges of lmod_settle
     - at most 0
     - 0
     - 0
     - 0
     - periods
     - ``lmod_edges``, extracted blocks
     - met
   * - ``model_decode``: model, coil Q 30, 20 MHz, 1 V peak, 20% index, the 8-chip pattern after calibration: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_edge_delay``: model, 50-ohm source, 20 MHz, 1 V peak: envelope step to data, the slower of rise and fall
     - at most 700
     - 200
     - 268
     - 414
     - ns
     - ``model_edge``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_12``: model, coil Q 30, 20 MHz, 1 V peak, 20% index, the 12-chip message of benches/message_12.spice, which starts with bit 0 and holds single and double chips of both levels: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_zeros_12``: model, coil Q 30, 20 MHz, 1 V peak, 20% index, the first 12 chips of the pseudo-random pattern (seed 1), six 0 bits: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_64``: model, coil Q 30, 20 MHz, 1 V peak, 20% index, a 64-chip pseudo-random pattern (seed 1): chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_64_neg3``: model, coil Q 30, 20 MHz, 1 V peak, 20% index, the 64-chip pattern (seed 1) with the offset left after trim forced to -3 mV: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_64_pos3``: model, coil Q 30, 20 MHz, 1 V peak, 20% index, the 64-chip pattern (seed 1) with the offset left after trim forced to +3 mV: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_agreement_500k``: model with rate high against the transistors, same corner: edge delay error, the larger of rise and fall
     - at most 15
     - 3.51
     - 3.51
     - 7.59
     - %
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_12_500k``: model, rate high, coil Q 30, 20 MHz, 1 V peak, 20% index, the 12-chip message at 500 kb/s: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_500k_neg3``: model, rate high, coil Q 30, 20 MHz, 1 V peak, 20% index, the 64-chip pattern (seed 1) at 500 kb/s with the offset left after trim forced to -3 mV: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``model_decode_500k_pos3``: model, rate high, coil Q 30, 20 MHz, 1 V peak, 20% index, the 64-chip pattern (seed 1) at 500 kb/s with the offset left after trim forced to +3 mV: chip errors
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - met
   * - ``logic_supply``: mean supply current of the routed trim logic at 40 MHz, 1.8 V, default switching activity; bound by the goal power_with_logic_ua
     - none
     - 45.0
     - 45.0
     - 45.0
     - uA
     - ``logic_flow``, routed logic (OpenROAD)
     - measured (stretch)
   * - ``power_with_logic_ua`` (goal): spec.power + spec.logic_supply
     - at most 260
     - 158
     -
     - 158
     -
     - from the rows above
     - met
   * - ``trim_cover_sigma_design`` (goal): spec.trim_range / spec.offset_untrimmed_sigma
     - at least 5
     - 9.22
     -
     - 9.22
     -
     - from the rows above
     - met

Rows of signoff/sawdem_top.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/sawdem_top.toml`` at the locked corners tt, ss_cold, ss_hot, ff_hot. Min and max are taken over every corner, swept parameter and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 10 8 6 17 12

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Bench and netlist
     - Status
   * - ``ip_function``: whole extracted IP and logic, 20 MHz, 1 V peak, 20% index, the 8-chip pattern: chip errors after calibration
     - at most 0
     - 0
     - 0
     - 0
     - chips
     - ``ip_system``, extracted whole IP
     - met

Rows of signoff/sawdem_core.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/sawdem_core.toml`` at the locked corners tt, ss_cold, ss_hot, ff_hot. Min and max are taken over every corner, swept parameter and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 10 8 6 17 12

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Bench and netlist
     - Status
   * - ``edge_delay``: envelope step at a1 and a2, through the attenuators' output impedance, to data; the slower of rise and fall
     - at most 700
     - 166
     - 216
     - 335
     - ns
     - ``core_edge``, extracted core
     - met

Rows of signoff/sawdem_atten.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/sawdem_atten.toml`` at the locked corners tt, ss_cold, ss_hot, ff_hot. Min and max are taken over every corner, swept parameter and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 10 8 6 17 12

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Bench and netlist
     - Status
   * - ``atten_gain``: small-signal gain from the pad to out at 20 MHz, out loaded by the peak detector's input: 1/7 within 3%
     - 0.1386 to 0.1471
     - 0.142
     - 0.142
     - 0.143
     -
     - ``atten_ratio``, extracted attenuator
     - met

Rows of signoff/sawdem_ref.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/sawdem_ref.toml`` at the locked corners tt, ss_cold, ss_hot, ff_hot. Min and max are taken over every corner, swept parameter and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 10 8 6 17 12

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Bench and netlist
     - Status
   * - ``ref_phase_margin``: reference buffer alone, loaded by the core's vref inputs and the attenuators' vbias resistors: phase margin of the unity-gain loop
     - at least 45
     - 95.7
     - 96.3
     - 97.1
     - deg
     - ``ref_alone``, extracted reference
     - met

Rows of signoff/sawdem_clksq.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/sawdem_clksq.toml`` at the locked corners tt, ss_cold, ss_hot, ff_hot. Min and max are taken over every corner, swept parameter and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 10 8 6 17 12

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Bench and netlist
     - Status
   * - ``duty``: high time over period of clk, 40 MHz, 1 V peak at the pads, in and dummy driven through the attenuators' output impedance
     - 45 to 55
     - 49.1
     - 50.3
     - 53.1
     - %
     - ``clksq_duty``, extracted squarer
     - met

Rows of signoff/sawdem_lmod.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/sawdem_lmod.toml`` at the locked corners tt, ss_cold, ss_hot, ff_hot. Min and max are taken over every corner, swept parameter and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 10 8 6 17 12

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Bench and netlist
     - Status
   * - ``switch_hold``: largest swing of the switch node with tx high, 5.5 V at 40 MHz on the pad, 2.2 mA through the detuning units: within 0.5 V of vss, so the tank sees the whole 1.6 pF
     - at most 0.5
     - 0.173
     - 0.204
     - 0.435
     - V
     - ``lmod_alone``, extracted load modulator
     - met

Layout checks
~~~~~~~~~~~~~

From ``signoff run`` of each block configuration and of the whole IP's, on their layouts.

.. list-table::
   :header-rows: 1

   * - Check
     - Status
     - Result
   * - DRC, sawdem
     - pass
     - no violation
   * - LVS, sawdem
     - pass
     - 327 devices and 17 ports match
   * - PEX, sawdem
     - pass
     - 5431 fF and 0 resistors of wiring in build/signoff/sawdem_top/netlists/sawdem.spice
   * - LEF, sawdem
     - pass
     - 0 pieces of metal under no PIN or OBS
   * - sawdem area
     - recorded
     - 126679 um2
   * - DRC, sawdem_core
     - pass
     - no violation
   * - LVS, sawdem_core
     - pass
     - 200 devices and 17 ports match
   * - PEX, sawdem_core
     - pass
     - 2451 fF and 0 resistors of wiring in build/signoff/sawdem_core/netlists/sawdem_core.spice
   * - sawdem_core area
     - recorded
     - 38371 um2
   * - DRC, sawdem_atten
     - pass
     - no violation
   * - LVS, sawdem_atten
     - pass
     - 9 devices and 5 ports match
   * - PEX, sawdem_atten
     - pass
     - 494 fF and 0 resistors of wiring in build/signoff/sawdem_atten/netlists/sawdem_atten.spice
   * - sawdem_atten area
     - recorded
     - 13843 um2
   * - DRC, sawdem_ref
     - pass
     - no violation
   * - LVS, sawdem_ref
     - pass
     - 13 devices and 5 ports match
   * - PEX, sawdem_ref
     - pass
     - 377.2 fF and 0 resistors of wiring in build/signoff/sawdem_ref/netlists/sawdem_ref.spice
   * - sawdem_ref area
     - recorded
     - 7169 um2
   * - DRC, sawdem_clksq
     - pass
     - no violation
   * - LVS, sawdem_clksq
     - pass
     - 18 devices and 5 ports match
   * - PEX, sawdem_clksq
     - pass
     - 135.1 fF and 0 resistors of wiring in build/signoff/sawdem_clksq/netlists/sawdem_clksq.spice
   * - sawdem_clksq area
     - recorded
     - 3271 um2
   * - DRC, sawdem_lmod
     - pass
     - no violation
   * - LVS, sawdem_lmod
     - pass
     - 6 devices and 4 ports match
   * - PEX, sawdem_lmod
     - pass
     - 526.8 fF and 0 resistors of wiring in build/signoff/sawdem_lmod/netlists/sawdem_lmod.spice
   * - sawdem_lmod area
     - recorded
     - 6237 um2

.. noise estimate

Estimates from ``signoff sim benches/datasheet.toml noise`` (``.noise``, extracted core, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Trip point, hp less vref, hysteresis off
     - mV
     - 0.519
     - -0.202
     - 0.583
     - 1.10
   * - Gain from hp to the comparator output at 1 kHz
     - V/V
     - 26608
     - 42140
     - 21468
     - 14558
   * - Noise bandwidth of that gain
     - MHz
     - 1.03
     - 0.592
     - 1.16
     - 1.31
   * - Input noise density at 1 kHz
     - nV/rtHz
     - 437
     - 436
     - 475
     - 431
   * - Input noise density at 1 MHz
     - nV/rtHz
     - 36.7
     - 33.2
     - 43.5
     - 39.9
   * - Comparator input noise, 1 kHz to 10 GHz through its band
     - uV rms
     - 54.8
     - 47.2
     - 64.0
     - 60.4
   * - High-pass and envelope path at hp, through the same band
     - uV rms
     - 130
     - 94.7
     - 148
     - 157
   * - Both together
     - uV rms
     - 141
     - 106
     - 161
     - 169
   * - Density at hp at 1 kHz (4kTR of the high-pass resistor)
     - nV/rtHz
     - 178
     - 162
     - 206
     - 186
