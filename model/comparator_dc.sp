* sawdem comparator trim step and search decision
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@ rf=2.8meg

* Supply and bias, with the reference's bias diode
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mid-rail reference from the bench; hp moved about it by a current out of
* the summing node, which Rf turns into a voltage, so hp is free in hold
vmid mid 0 {vdd/2}
rmid mid vref 200
vdrive drive 0 0
gdrive sum 0 drive 0 {1/rf}

* Controls, trim at mid-code
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhyst hyst_en 0 0
vhold hold 0 0

* Rate, low or high as the run asks
vrate rate 0 {@RATE@*vdd}

xcore vref vref hp sum vref hold hyst_en rate trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
cdata data 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Sweep at codes 12 and 20 without hysteresis
alter vtrim4 dc=0
alter vtrim3 dc=@VDD@
alter vtrim2 dc=@VDD@
dc vdrive @SWEEP12@
wrdata @PASS@12.txt v(hp) v(vref) v(data)
alter vtrim4 dc=@VDD@
alter vtrim3 dc=0
dc vdrive @SWEEP20@
wrdata @PASS@20.txt v(hp) v(vref) v(data)

* Step every code in hold, with hp at vref plus the OTA's offset
alter vhold dc=@VDD@
alter vdrive dc=0
@CODES@
.endc
.end
