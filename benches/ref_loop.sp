* sawdem reference buffer loop gain
.param vdd=1.8

.include ../spice/sawdem_core.spice

* Supply and bias
vsupply vdd 0 {vdd}
ibias_source vdd ibias 10u

* Reference with its load: core at rest, no carrier, hold low, mid-code
xref vref vbias ibias vdd 0 sawdem_ref
xcore vbias vbias hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
vhold hold 0 0
vhyst hyst_en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
cdata data 0 20f

* Drive the OTA's non-inverting input through 1 F. The inverting input is tied to
* vref inside the cell, so the loop gain is taken from the closed-loop response as
* H/(1-H); both inputs of the pair see the same transfer.
vinject inject 0 dc 0 ac 1
cinject inject xref.tap 1

.control
set num_threads=1
op
print v(vref) v(vbias)
ac dec 40 1e3 1e9
let closed = v(vref)/v(xref.tap)
let loop = closed/(1-closed)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ref_loop.txt loop_db loop_deg
.endc
.end
