* sawdem high-pass amplifier: reset level and output limits
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@ rf=2.8meg
.param hold_end=2u sweep=3u span=10u stop={sweep+3*span}

* Supply and bias, with the reference's bias diode
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mid-rail reference from the bench, no carrier
vmid mid 0 {vdd/2}
rmid mid vref 200

* Current into the summing node, slow enough to follow, past both output limits
iclip 0 sum pwl(0 0 {sweep} 0 {sweep+span} {1.6/rf} {sweep+2*span} {-1.6/rf} {stop} 0)

* Trim at mid-code, hysteresis on, hold until hold_end
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhyst hyst_en 0 {vdd}
vhold hold_logic 0 pwl(0 {vdd} {hold_end} {vdd} {hold_end+0.2n} 0)
rhold hold_logic hold 1k

* Rate, low or high as the run asks
vrate rate 0 {@RATE@*vdd}

xcore vref vref hp sum vref hold hyst_en rate trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
cdata data 0 5f

.save v(hp) v(vref)
* Take steps of up to 20 ns, since nothing here is faster than the current ramp
.option klu
.tran 1n {stop} 0 20n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata amplifier.txt v(hp) v(vref)
.endc
.end
