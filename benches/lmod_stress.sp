* sawdem transmitter device voltages at 5.5 V, tx turned off at eight phases
.param vdd=1.98 vin_pk=5.7 fc=20e6
.param settle=3u slot=2.5u on_time=0.5u tail=4u
.param stop={settle+7*slot+on_time+7/(8*fc)+tail}

.include ../spice/sawdem.spice
.include coil.spice

* Supply, which the rows hold at its highest at every corner
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Coil, each pad through a probe of its current
* The receiver's load detunes the tank by up to 3.4%, so the coil is driven
* at 5.7 V to bring the pads to 5.5 V with tx low at every corner.
vamp amp 0 1
xcoil coil1 coil2 amp bench_coil carrier={fc} peak={vin_pk}
vprobe1 coil1 ac1 0
vprobe2 coil2 ac2 0

* Hold low, trim at mid-code, hysteresis on, rate low
vtrim4 trim4_logic 0 {vdd}
vtrim3 trim3_logic 0 0
vtrim2 trim2_logic 0 0
vtrim1 trim1_logic 0 0
vtrim0 trim0_logic 0 0
vhold hold_logic 0 0
vhyst hyst_en_logic 0 {vdd}
vrate rate_logic 0 0

* tx on for 0.5 us in each 2.5 us slot, each turn-off an eighth of a carrier
* period later in the cycle than the one before
vtx tx_logic 0 pwl(0 0
+ {settle} 0 {settle+1n} {vdd} {settle+on_time} {vdd} {settle+on_time+1n} 0
+ {settle+1*slot} 0 {settle+1*slot+1n} {vdd} {settle+1*slot+on_time+1/(8*fc)} {vdd} {settle+1*slot+on_time+1/(8*fc)+1n} 0
+ {settle+2*slot} 0 {settle+2*slot+1n} {vdd} {settle+2*slot+on_time+2/(8*fc)} {vdd} {settle+2*slot+on_time+2/(8*fc)+1n} 0
+ {settle+3*slot} 0 {settle+3*slot+1n} {vdd} {settle+3*slot+on_time+3/(8*fc)} {vdd} {settle+3*slot+on_time+3/(8*fc)+1n} 0
+ {settle+4*slot} 0 {settle+4*slot+1n} {vdd} {settle+4*slot+on_time+4/(8*fc)} {vdd} {settle+4*slot+on_time+4/(8*fc)+1n} 0
+ {settle+5*slot} 0 {settle+5*slot+1n} {vdd} {settle+5*slot+on_time+5/(8*fc)} {vdd} {settle+5*slot+on_time+5/(8*fc)+1n} 0
+ {settle+6*slot} 0 {settle+6*slot+1n} {vdd} {settle+6*slot+on_time+6/(8*fc)} {vdd} {settle+6*slot+on_time+6/(8*fc)+1n} 0
+ {settle+7*slot} 0 {settle+7*slot+1n} {vdd} {settle+7*slot+on_time+7/(8*fc)} {vdd} {settle+7*slot+on_time+7/(8*fc)+1n} 0)

xdut ac1 ac2 data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic ibias vdd 0 sawdem
cdata data 0 20f
cclk clk_logic 0 5f
ccomp comp_logic 0 5f

.save v(ac1) v(ac2) v(vdd) v(xdut.tx) i(vprobe1) i(vprobe2)
+ v(xdut.xlmod1.mid) v(xdut.xlmod1.sw) v(xdut.xlmod1.lo)
+ v(xdut.xlmod2.mid) v(xdut.xlmod2.sw) v(xdut.xlmod2.lo)

.param step={1/(50*fc)}
.option reltol=1e-3 klu
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lmod_stress.txt v(ac1) v(ac2) v(vdd) v(xdut.tx) i(vprobe1) i(vprobe2)
+ v(xdut.xlmod1.mid) v(xdut.xlmod1.sw) v(xdut.xlmod1.lo)
+ v(xdut.xlmod2.mid) v(xdut.xlmod2.sw) v(xdut.xlmod2.lo)
.endc
.end
