* sawdem comparator thresholds on a slow ramp
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@
.param span=14m rate=0.1 settle=2u ramp={2*span/(rate*1e3)}

* Supply and bias, with the reference's bias diode
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mid-rail reference from the bench; hp forced below vref, ramped slowly
* past it and back. The source takes the OTA's output current, so hp is
* exactly the ramp.
vmid mid 0 {vdd/2}
rmid mid vref 200
vdrive hp vref pwl(0 {span} {settle} {span} {settle+ramp} {-span} {settle+2*ramp} {span})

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
* Take steps of up to 0.5 us, which the ramp crosses in 0.05 mV
.option klu
.tran 10n {settle+2*ramp} 0 500n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.txt v(hp) v(vref) v(data)
.endc
.end
