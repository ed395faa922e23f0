* sawdem comparator delay against overdrive
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@

* Supply and bias, with the reference's bias diode
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mid-rail reference from the bench; hp forced and stepped past each threshold
vmid mid 0 {vdd/2}
rmid mid vref 200
vdrive hp vref pwl(@STEPS@)

* Controls: trim at mid-code, hysteresis on, hold low
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhyst hyst_en 0 {vdd}
vhold hold 0 0

* Rate, low or high as the run asks
vrate rate 0 {@RATE@*vdd}

xcore vref vref hp sum vref hold hyst_en rate trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
cdata data 0 5f

.save v(hp) v(vref) v(data)
* Take steps of up to 5 ns between the edges, which set their own
.option klu
.tran 1n @STOP@ 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.txt v(hp) v(vref) v(data)
.endc
.end
