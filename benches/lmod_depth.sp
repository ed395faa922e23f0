* sawdem load modulation depth and clock duty with tx high
.param vdd=1.8 vin_pk=1.0 fc=20e6 turn_on=3.5u stop=6.5u

.include ../spice/sawdem.spice
.include coil.spice

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Coil at a steady amplitude
vamp amp 0 1
xcoil ac1 ac2 amp bench_coil carrier={fc} peak={vin_pk}

* Hold low, trim at mid-code, hysteresis on, rate low
vtrim4 trim4_logic 0 {vdd}
vtrim3 trim3_logic 0 0
vtrim2 trim2_logic 0 0
vtrim1 trim1_logic 0 0
vtrim0 trim0_logic 0 0
vhold hold_logic 0 0
vhyst hyst_en_logic 0 {vdd}
vrate rate_logic 0 0

* Transmitter on once the tank has settled, seven envelope time constants
* at 20 MHz
vtx tx_logic 0 pwl(0 0 {turn_on} 0 {turn_on+1n} {vdd})

xdut ac1 ac2 data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic ibias vdd 0 sawdem
cdata data 0 20f
cclk clk_logic 0 5f
ccomp comp_logic 0 5f

.save v(ac1) v(ac2) v(clk_logic) v(tx_logic)

.param step={1/(50*fc)}
.option reltol=1e-3 klu
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lmod_depth.txt v(ac1) v(ac2) v(clk_logic) v(tx_logic)
.endc
.end
