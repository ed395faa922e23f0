* sawdem attenuator gain at the carrier with its loads
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@ fc=20e6

* Supply and bias, with the reference's bias diode
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmid mid 0 {vdd/2}
rmid mid vref 200
rbias vref vbias 30k
cbias vbias 0 10p

* Antiphase carrier through 50 ohm at each pad
vsource1 source1 0 dc 0 ac 1
vsource2 source2 0 dc 0 ac 1 180
rsource1 source1 pad1 50
rsource2 source2 pad2 50
xatten1 pad1 a1 vbias vdd 0 sawdem_atten
xatten2 pad2 a2 vbias vdd 0 sawdem_atten
xclock a1 a2 clk vdd 0 sawdem_clksq
cclk clk 0 5f

* Core at rest, hold low, hysteresis on
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhyst hyst_en 0 {vdd}
vhold hold 0 0
* Rate, low or high as the run asks
vrate rate 0 {@RATE@*vdd}

xcore a1 a2 hp sum vref hold hyst_en rate trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
cdata data 0 5f

.control
set num_threads=1
ac lin 1 @FC@ @FC@
print mag(v(a1)) mag(v(a2)) > attenuator.txt
.endc
.end
