* sawdem reference alone, loop gain with a stand-in load
.param vdd=1.8

* Supply and bias
vsupply vdd 0 {vdd}
ibias_source vdd ibias 10u

* Reference under test
xref vref vbias ibias vdd 0 sawdem_ref

* Core inputs on vref: 0.97 pF at tt from the core's schematic, 100 kHz to 10 MHz
cvref_load vref 0 1p

* Each attenuator on vbias: 50 kohm to its output node, 200 kohm to its mid node
* The capacitors give about the 14 pF and 3.5 pF that both attenuators' schematics
* present at 100 kHz and 1 MHz.
rout1 vbias out1 50k
cout1 out1 0 4.6p
rmid1 vbias mid1 200k
cmid1 mid1 0 3.8p
rout2 vbias out2 50k
cout2 out2 0 4.6p
rmid2 vbias mid2 200k
cmid2 mid2 0 3.8p

* Drive the tap through 1 F and take the loop gain as H/(1-H), as ref_loop does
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
