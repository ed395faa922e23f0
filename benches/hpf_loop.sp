* sawdem high-pass OTA loop gain
.param vdd=1.8
.csparam hold_high={vdd}

.include ../spice/sawdem_core.spice

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Reference through a bench source that carries the AC drive
* The loop closes inside the drawn core and cannot be broken there. vref is
* the OTA's non-inverting input and sum its inverting one, so with the drive
* on vref the loop gain is T = v(sum) / (v(vref) - v(sum)). This is H over
* (1/beta - H) with 1/beta = v(hp)/v(sum) read at each frequency, so the
* rise of beta where Cin's series resistor lifts its bottom plate is counted.
* vref also reaches sum through the pair's tail, which reads the margin a few
* degrees high near the crossover.
xref vref_buffer vbias ibias vdd 0 sawdem_ref
vdrive vref vref_buffer dc 0 ac 1

* Core at rest, no carrier, mid-code, hysteresis on
xcore vbias vbias hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 out ibias vdd 0 sawdem_core
vhold hold 0 0
vhyst hyst_en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Output load: one buf_2 and its wire
xload out 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
cwire out 0 5f
cdata data 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Decode, hold low: Cf and Rf close the loop
op
print v(hp) v(sum) v(vref)
ac dec 40 1e3 1e9
let loop = v(sum) / (v(vref) - v(sum))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let inverse_beta_db = db(v(hp) / v(sum))
wrdata hpf_loop.txt loop_db loop_deg inverse_beta_db

* Search, hold high: the reset switch makes the OTA a follower
alter vhold dc = $&hold_high
op
print v(hp) v(sum) v(vref)
ac dec 40 1e3 1e9
let loop = v(sum) / (v(vref) - v(sum))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
wrdata hpf_loop_hold.txt loop_db loop_deg
.endc
.end
