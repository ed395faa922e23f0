* Whole-circuit bench body
* Shared by system, system_40m, system_long, system_500k, rate_change and
* ip_system, each of which sets its chip time and drives rate_logic. Supply
* up in 1 us, reset released 3 us later, and the deck's chips sent lead
* after release, which leaves each deck about 2.5 us after the search at its
* carrier. The clock starts within 2.4 us of the supply at ss_cold, and the
* release at 4 us is a whole number of carrier periods from the earlier one
* at 6 us, at 20 and 40 MHz, so the search sees the carrier at the same phase.

.include ../spice/sawdem.spice
.include ../spice/sawdem_logic.spice
.include coil.spice

.param release=4u start={release+lead} low={(1-depth)/(1+depth)}
.csparam step={step}

* Supply and bias
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Coil, its amplitude set by the chip pattern
vamp amp 0 pwl(0 1 1u 1)
xcoil ac1 ac2 amp bench_coil carrier={fc} peak={vin_pk}
.include chips.spice

* Sparse solver, and a charge tolerance that lets the clock chain's small
* nodes take the deck's full step
* With ngspice's chgtol of 1e-14, the truncation error of the squarer's and
* the buffers' small nodes cut the step to 20 to 40 ps at every clock edge,
* which set half the run time. The deck's step then sets the accuracy, so
* a 40 MHz deck takes half the step of a 20 MHz one.
.option klu chgtol=1e-12

* Pattern start marker for the measurement
vmark mark 0 pwl(0 0 {start} 0 {start+1n} 1)

* Reset through a stiff driver
vreset reset 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset rst_n 100

* Transmitter off
vtx tx_logic 0 0

* Circuit and logic
xdut ac1 ac2 data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic ibias vdd 0 sawdem
xlogic clk_logic rst_n tx_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic cal_done sawdem_logic
cdata data 0 20f

.save v(data) v(xdut.hp) v(xdut.vref) v(cal_done) v(rst_n) v(mark) v(amp) i(vsupply) i(vbias_rail) v(rate_logic)
+ v(trim4_logic) v(trim3_logic) v(trim2_logic) v(trim1_logic) v(trim0_logic)

.control
set num_threads=1
tran $&step $&finish 0 $&step
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata system.txt v(data) v(xdut.hp) v(xdut.vref) v(cal_done) v(rst_n) v(mark) v(amp) i(vsupply) i(vbias_rail) v(rate_logic)
+ v(trim4_logic) v(trim3_logic) v(trim2_logic) v(trim1_logic) v(trim0_logic)
.endc
