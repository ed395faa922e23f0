* sawdem comparator offset before and after the trim search
.param vdd=1.8
.param release=13u searched=21u nohyst=33.5u stop=43.5u
.param clock_start={release-1u}

.include ../spice/sawdem.spice
.include ../spice/sawdem_logic.spice

* Supply and bias
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Ramps of 10 mV/us at hp: before trim, after trim, then with hysteresis off
vramp ramp 0 pwl(0 {vdd/2-25m} 2u {vdd/2-25m} 7u {vdd/2+25m} 12u {vdd/2-25m} {release} {vdd/2}
+ {searched} {vdd/2} 23.5u {vdd/2-25m} 28.5u {vdd/2+25m} {nohyst} {vdd/2-25m} 38.5u {vdd/2+25m} {stop} {vdd/2-25m})
rramp ramp hp 10k

* Bench clock in place of the carrier, running only from shortly before
* release to the end of the search
* The clock reaches only the logic, which is held in reset before and has
* finished after, and its edges would otherwise set the time step through
* the ramps.
vclock clock 0 pulse(0 {vdd} {clock_start} 1n 1n 24n 50n {(searched-clock_start)/50n})
vreset reset 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset rst_n 100

* Reference and core, with the envelope inputs at rest
xref vref vbias ibias vdd 0 sawdem_ref
xcore vbias vbias hp sum vref hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
xinterface 0 data clock_chip comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic trim4 trim3 trim2 trim1 trim0 hold hyst_en vdd 0 sawdem_interface
cclock_chip clock_chip 0 5f
cdata data 0 20f

* Logic, with hysteresis forced off for the last ramps
xlogic clock rst_n comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_cal cal_done sawdem_logic
bhyst hyst_en_logic 0 v=(time < {nohyst}) ? v(hyst_cal) : 0

.save v(data) v(hp) v(vref) v(cal_done) v(rst_n)
.tran 2n {stop} 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset.txt v(data) v(hp) v(vref) v(cal_done) v(rst_n)
.endc
.end
