* sawdem trim DAC range, codes 0, 16 and 31 with hysteresis off
.param vdd=1.8 rf=2.8Meg
.param span=50m settle=3u ramp=10u segment={settle+2*ramp}
.param start1={segment} start2={2*segment} stop={3*segment}

.include ../spice/sawdem_core.spice

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* One triangle of current into the summing node for each code
* Rf turns it into about 10 mV/us at hp. hp lags the current by Rf Cf, about
* 2.5 us, so the span is wide enough to leave hp 20 mV or more either side.
iramp 0 sum pwl(0 {-span/rf} {settle} {-span/rf} {settle+ramp} {span/rf} {segment} {-span/rf}
+ {start1+settle} {-span/rf} {start1+settle+ramp} {span/rf} {start2} {-span/rf}
+ {start2+settle} {-span/rf} {start2+settle+ramp} {span/rf} {stop} {-span/rf})

* Codes 0, 16 and 31 in turn, changed while out is low
vmsb msb 0 pwl(0 0 {start1} 0 {start1+1n} {vdd})
vlsbs lsbs 0 pwl(0 0 {start2} 0 {start2+1n} {vdd})
xtrim4 msb 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtrim3 lsbs 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim2 lsbs 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim1 lsbs 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim0 lsbs 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* Hysteresis off, hold low
xhyst 0 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

* Reference and core, with the envelope inputs at rest
xref vref vbias ibias vdd 0 sawdem_ref
xcore vbias vbias hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 out ibias vdd 0 sawdem_core

* Output load: one buf_2 and its wire
xload out 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
cwire out 0 5f
cdata data 0 5f

.save v(hp) v(vref) v(out)
* Limit the step to 10 ns, 0.1 mV of the ramp. The trip points stay within
* 0.005 mV of those at 5 ns, where the step is set at the comparator's edges.
.option klu
.tran 10n {stop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trim.txt v(hp) v(vref) v(out)
.endc
.end
