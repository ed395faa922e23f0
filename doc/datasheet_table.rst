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
     - 110
     - 110 to 113
     - 113
     - uA
     - ``system_40m``, extracted blocks
     - met
   * - ``edge_delay``: envelope step at the pads to the data output, the slower of rise and fall
     - at most 700
     - 116
     - 154 to 216
     - 334
     - ns
     - ``edge``, extracted blocks
     - met
   * - ``edge_asymmetry``: magnitude of rise delay less fall delay
     - at most 200
     - 3.28
     - 32.4 to 50.7
     - 90.4
     - ns
     - ``edge``, extracted blocks
     - met
   * - ``offset``: magnitude of the threshold midpoint after the trim search, fixed-seed mismatch
     - at most 3
     - 0.0291
     - 0.0291 to 1.22
     - 1.22
     - mV
     - ``offset``, extracted blocks
     - met
   * - ``offset_untrimmed_sigma``: spread of the threshold midpoint before trim; bound by the goal trim_cover_sigma
     - none
     - 1.45
     - 1.45
     - 1.45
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
     - 7.56
     -
     - 7.56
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
     - 49.9 to 51.0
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
     - 93.1
     - 93.1
     - 94.8
     - deg
     - ``ref_loop``, extracted blocks
     - met
   * - ``hpf_stability``: phase margin of the high-pass amplifier's loop with its input network and the comparator as load, decode
     - at least 45
     - 121
     - 124
     - 124
     - deg
     - ``hpf_loop``, extracted blocks
     - met
   * - ``hpf_hold_stability``: phase margin of the high-pass amplifier as a follower through its reset switch, during the search
     - at least 45
     - 114
     - 114
     - 118
     - deg
     - ``hpf_loop``, extracted blocks
     - met
   * - ``model_agreement``: model edge delay against the transistors at the same corner, worse of rise and fall
     - at most 15
     - 4.34
     - 6.91
     - 6.91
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
     - 1
     - 10
     - chips
     - ``model``, real-number model, parameters from block runs on the extracted blocks
     - unmet (stretch)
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
     - 0.161
     - 0.161
     - 0.161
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
     - 44.6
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
     - 35.5
     - 41.9
     - 41.9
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
     - 184
     - 247 to 323
     - 502
     - ns
     - ``edge``, extracted blocks
     - met
   * - ``offset_design``: magnitude of the threshold midpoint after the trim search, fixed-seed mismatch; the design's own bound inside the limit's 3 mV
     - at most 2
     - 0.0291
     - 0.0291 to 1.22
     - 1.22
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
     - 195
     - 266
     - 407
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
   * - ``logic_supply``: mean supply current of the routed trim logic at 40 MHz, 1.8 V, default switching activity; bound by the goal power_with_logic_ua
     - none
     - 60.8
     - 60.8
     - 60.8
     - uA
     - ``logic_flow``, routed logic (OpenROAD)
     - measured (stretch)
   * - ``power_with_logic_ua`` (goal): spec.power + spec.logic_supply
     - at most 260
     - 174
     -
     - 174
     -
     - from the rows above
     - met
   * - ``trim_cover_sigma_design`` (goal): spec.trim_range / spec.offset_untrimmed_sigma
     - at least 5
     - 7.56
     -
     - 7.56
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
     - 164
     - 214
     - 332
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
     - 290 devices and 15 ports match
   * - PEX, sawdem
     - pass
     - 4082 fF and 0 resistors of wiring in build/signoff/sawdem_top/netlists/sawdem.spice
   * - LEF, sawdem
     - pass
     - 0 pieces of metal under no PIN or OBS
   * - sawdem area
     - recorded
     - 102662 um2
   * - DRC, sawdem_core
     - pass
     - no violation
   * - LVS, sawdem_core
     - pass
     - 187 devices and 16 ports match
   * - PEX, sawdem_core
     - pass
     - 2317 fF and 0 resistors of wiring in build/signoff/sawdem_core/netlists/sawdem_core.spice
   * - sawdem_core area
     - recorded
     - 38158 um2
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
     - 0.518
     - -0.204
     - 0.583
     - 1.09
   * - Gain from hp to the comparator output at 1 kHz
     - V/V
     - 26589
     - 42114
     - 21417
     - 14547
   * - Noise bandwidth of that gain
     - MHz
     - 1.03
     - 0.593
     - 1.17
     - 1.32
   * - Input noise density at 1 kHz
     - nV/rtHz
     - 437
     - 436
     - 476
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
     - 64.1
     - 60.4
   * - High-pass and envelope path at hp, through the same band
     - uV rms
     - 129
     - 94.4
     - 148
     - 157
   * - Both together
     - uV rms
     - 141
     - 106
     - 161
     - 168
   * - Density at hp at 1 kHz (4kTR of the high-pass resistor)
     - nV/rtHz
     - 178
     - 162
     - 206
     - 186
