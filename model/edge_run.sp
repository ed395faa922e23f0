* sawdem envelope edge delay for the model's comparison
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@ vin_pk=1.0 fc=20e6 depth=0.2
.param low={(1-depth)/(1+depth)}
.param hold_end=@HOLD_END@ set_step=@SET_STEP@ fall_step=@FALL_STEP@ rise_step=@RISE_STEP@ stop=@STOP@

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xref vref vbias ibias vdd 0 sawdem_ref

* Carrier, stepped at zero crossings: up to set data high, then down and up
vamp amp 0 pwl(0 {low} {set_step} {low} {set_step+1n} 1 {fall_step} 1 {fall_step+1n} {low}
+ {rise_step} {low} {rise_step+1n} 1)
bsource1 source1 0 v={vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
bsource2 source2 0 v={-vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
rsource1 source1 pad1 50
rsource2 source2 pad2 50
xatten1 pad1 a1 vbias vdd 0 sawdem_atten
xatten2 pad2 a2 vbias vdd 0 sawdem_atten
xclock a1 a2 clk vdd 0 sawdem_clksq
cclk clk 0 5f

* Trim at mid-code, hysteresis on, hold at first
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

xcore a1 a2 hp sum vref hold hyst_en rate trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
cdata data 0 20f

.save v(data) v(amp) v(hp) v(vref)
* Solve with KLU at the edge bench's reltol, in steps of up to 2 ns
.option klu reltol=1e-3
.tran 1n {stop} 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata edge_run.txt v(data) v(amp) v(hp) v(vref)
.endc
.end
