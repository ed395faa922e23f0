* sawdem clock squarer duty cycle
.param vdd=1.8 vin_pk=1.0 fc=2.0e7
.param stop=3u

* Supply and bias
vsupply vdd 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xref vref vbias ibias vdd 0 sawdem_ref

* Antiphase carrier through 50 ohm at each pad
vcarrier1 source1 0 sin(0 {vin_pk} {fc})
vcarrier2 source2 0 sin(0 {-vin_pk} {fc})
rsource1 source1 pad1 50
rsource2 source2 pad2 50
xatten1 pad1 a1 vbias vdd 0 sawdem_atten
xatten2 pad2 a2 vbias vdd 0 sawdem_atten

* Squarer on its own supply branch, so its current can be read
vsense_clock vdd vdd_clock 0
xclock a1 a2 clk vdd_clock 0 sawdem_clksq

* One buf_2 as the logic load, with its wire
xload clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__buf_2
cwire clk_logic 0 5f

.save v(clk) i(vsense_clock)
.tran 0.5n {stop} 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock.txt v(clk) i(vsense_clock)
.endc
.end
