* sawdem core edge delay, carrier through the attenuator's output impedance
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2
.param low={(1-depth)/(1+depth)} set_step=3u fall_step=7u rise_step=12.5u stop=13.25u

* Attenuator seen from a1: C1 (two units in series) over C1 || C2 (three short units)
.param c_unit={30*30*2e-15 + 120*0.19e-15} c_short={30*28.9*2e-15 + 117.8*0.19e-15}
.param c_series={c_unit/2} c_total={c_series + 3*c_short} ratio={c_series/c_total}

.include ../spice/sawdem_core.spice

* Supply and bias, with the reference's bias diode
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mid-rail reference from the bench, through about the buffer's output resistance
vmid mid 0 {vdd/2}
rmid mid vref 200
rbias vref vbias 30k
cbias vbias 0 10p

* Carrier, stepped at zero crossings, as the attenuators' open-circuit output,
* and stop 750 ns after the last step, past the 700 ns limit
vamp amp 0 pwl(0 {low} {set_step} {low} {set_step+1n} 1 {fall_step} 1 {fall_step+1n} {low}
+ {rise_step} {low} {rise_step+1n} 1)
bsource1 source1 0 v={ratio*vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
bsource2 source2 0 v={-ratio*vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
csource1 source1 a1 {c_total}
csource2 source2 a2 {c_total}
xbias1 vbias a1 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
xbias2 vbias a2 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1

* Trim at mid-code, hysteresis on, hold for the first 2 us from a logic output
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhyst hyst_en 0 {vdd}
vhold hold_logic 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
rhold hold_logic hold 1k

xdut a1 a2 hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
cdata data 0 5f

.save v(data) v(amp) v(hp) v(vref)

* Run at ngspice's default reltol with a 2 ns step limit, as the edge bench does
.option reltol=1e-3 klu
.tran 2n {stop} 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core_edge.txt v(data) v(amp) v(hp) v(vref)
.endc
.end
