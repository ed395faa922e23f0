* sawdem comparator hysteresis, trim DAC at mid-code
.param vdd=1.8
.param span=30m rate=0.1 settle=5u rf=2.8Meg
.param ramp={2*span/(rate*1e3)} slow={2*ramp}
.param turn1={settle+ramp} end1={settle+2*ramp}
.param turn2={end1+slow} stop={end1+2*slow}

.include ../spice/sawdem_core.spice

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Two triangles of current into the summing node, the second at half the rate
* hp is the high-pass OTA's output and cannot be driven, so Rf turns this
* current into the ramp at hp, about vref less hp = current times rf. A
* current source leaves sum unloaded.
iramp 0 sum pwl(0 {-span/rf} {settle} {-span/rf} {turn1} {span/rf} {end1} {-span/rf}
+ {turn2} {span/rf} {stop} {-span/rf})

* Control from kit cells: hysteresis on, hold low, code 16
vhigh high 0 {vdd}
xhyst high 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
xtrim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtrim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* Reference and core, with the envelope inputs at rest
xref vref vbias ibias vdd 0 sawdem_ref
xcore vbias vbias hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 out ibias vdd 0 sawdem_core

* Output load: one buf_2 and its wire
xload out 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
cwire out 0 5f
cdata data 0 5f

.save v(hp) v(vref) v(out)
* Limit the step to 400 ns, about 40 uV of the faster ramp
.option klu
.tran 20n {stop} 0 400n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hyst.txt v(hp) v(vref) v(out)
.endc
.end
