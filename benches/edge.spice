* sawdem envelope edge delay body
* Shared by edge and edge_500k, whose decks set the rate and the gap between
* the last rise and the fall after it.
.param low={(1-depth)/(1+depth)} set_step={3u+later} fall_step={7u+later} rise_step={12.5u+later}
.param pair_fall={12.5u+gap+later} stop={pair_fall+750n}

.include ../spice/sawdem.spice

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Carrier, stepped at zero crossings: up to set data high, then down, up and
* down again a gap later, and stop 750 ns after that, past the 700 ns limit
* The rise and the fall after it form the pair, because the fall after a
* rise is the slower second edge. later moves every step to show that the
* first ones are settled.
vamp amp 0 pwl(0 {low} {set_step} {low} {set_step+1n} 1 {fall_step} 1 {fall_step+1n} {low}
+ {rise_step} {low} {rise_step+1n} 1 {pair_fall} 1 {pair_fall+1n} {low})
bsource1 source1 0 v={vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
bsource2 source2 0 v={-vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
rsource1 source1 ac1 50
rsource2 source2 ac2 50

* Trim at mid-code, hysteresis on, hold for the first 2 us
vtrim4 trim4_logic 0 {vdd}
vtrim3 trim3_logic 0 0
vtrim2 trim2_logic 0 0
vtrim1 trim1_logic 0 0
vtrim0 trim0_logic 0 0
vhold hold_logic 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vhyst hyst_en_logic 0 {vdd}

* Rate from the deck, transmitter off
vrate rate_logic 0 {rate*vdd}
vtx tx_logic 0 0

xdut ac1 ac2 data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic ibias vdd 0 sawdem
cdata data 0 20f
cclk clk_logic 0 5f
ccomp comp_logic 0 5f

.save v(data) v(amp) v(xdut.hp)

* Run at ngspice's default reltol to save time; the delays stay within 0.2%
* of those at 1e-4. A step limit of a 25th of a carrier period (2 ns at
* 20 MHz) moves the delays by 0.4% at most against 1 ns, and a 2 ns limit
* at 40 MHz read ripple_mv up to twice as high.
.param step={1/(25*fc)}
.option reltol=1e-3 klu
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata edge.txt v(data) v(amp) v(xdut.hp)
.endc
