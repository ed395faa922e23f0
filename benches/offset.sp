* sawdem comparator offset before and after the trim search
.param vdd=1.8 rf=2.8Meg span=25m rate=10 lag=2.5u
.param lead={rate*1e3*lag}
.param fall1=4u top1=9u bottom1=14u return1=16.5u
.param release=17u searched=25u
.param fall2=27.5u top2=32.5u nohyst=37.5u top3=42.5u stop=47.5u
.param clock_start={release-1u}

.include ../spice/sawdem.spice
.include ../spice/sawdem_logic.spice

* Supply and bias, up before the first operating point so that hp starts at rest
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Current into the summing node: rest, ramps before trim, rest, ramps after
* trim, then with hysteresis off
* Rf turns the current into ramps of 10 mV/us at hp, about vref less hp =
* current times rf. Each ramp carries a lead of rate times lag, about Rf Cf,
* so that hp follows the ramps without the high-pass lag. The current is zero
* while hp's resting level is read, and a current source leaves sum unloaded.
iramp 0 sum pwl(0 0 1.5u 0 1.501u {-lead/rf} {fall1} {(-span-lead)/rf} {fall1+1n} {(-span+lead)/rf}
+ {top1} {(span+lead)/rf} {top1+1n} {(span-lead)/rf} {bottom1} {(-span-lead)/rf} {bottom1+1n} {(-span+lead)/rf}
+ {return1} {lead/rf} {return1+1n} 0 {searched+1u} 0 {searched+1.001u} {-lead/rf}
+ {fall2} {(-span-lead)/rf} {fall2+1n} {(-span+lead)/rf} {top2} {(span+lead)/rf} {top2+1n} {(span-lead)/rf}
+ {nohyst} {(-span-lead)/rf} {nohyst+1n} {(-span+lead)/rf} {top3} {(span+lead)/rf} {top3+1n} {(span-lead)/rf}
+ {stop} {(-span-lead)/rf})

* Bench clock in place of the carrier, running only from shortly before
* release to the end of the search
* The clock reaches only the logic, which is held in reset before and has
* finished after, and its edges would otherwise set the time step through
* the ramps.
vclock clock 0 pulse(0 {vdd} {clock_start} 1n 1n 24n 50n {(searched-clock_start)/50n})
vreset reset 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset rst_n 100

* Rate low, transmitter off
vrate rate_logic 0 0
vtx tx_logic 0 0

* Reference and core, with the envelope inputs at rest
xref vref vbias ibias vdd 0 sawdem_ref
xcore vbias vbias hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
xinterface 0 data clock_chip comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic trim4 trim3 trim2 trim1 trim0 hold hyst_en rate tx vdd 0 sawdem_interface
cclock_chip clock_chip 0 5f
cdata data 0 20f

* Logic, with hysteresis forced off for the last ramps
xlogic clock rst_n tx_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_cal cal_done sawdem_logic
bhyst hyst_en_logic 0 v=(time < {nohyst}) ? v(hyst_cal) : 0

.save v(data) v(hp) v(vref) v(hold) v(cal_done) v(rst_n)
* Limit the step to 20 ns, 0.2 mV of the ramp. The thresholds stay within
* 0.002 mV of those at 5 ns, because the comparator's edges set the step
* where they are read.
.option klu
.tran 2n {stop} 0 20n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset.txt v(data) v(hp) v(vref) v(hold) v(cal_done) v(rst_n)
.endc
.end
