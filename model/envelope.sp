* sawdem peak detector, low-pass and high-pass step response
* The squarer is left out to keep the run short; the attenuator's gain with
* every load in place comes from its own AC run.
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@ vin_pk=1.0 fc=20e6 depth=0.2
.param low={(1-depth)/(1+depth)} hold_end=2.4u fall_step=3u rise_step=5.5u stop=8u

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

* Carrier stepped down and back up at zero crossings, through 50 ohm at each pad
vamp amp 0 pwl(0 1 {fall_step} 1 {fall_step+1n} {low} {rise_step} {low} {rise_step+1n} 1)
bsource1 source1 0 v={vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
bsource2 source2 0 v={-vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
rsource1 source1 pad1 50
rsource2 source2 pad2 50
xatten1 pad1 a1 vbias vdd 0 sawdem_atten
xatten2 pad2 a2 vbias vdd 0 sawdem_atten

* Trim at mid-code, hysteresis on, hold until the envelope has settled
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
cdata data 0 5f

.save v(amp) v(pad1) v(a1) v(vbias) v(xcore.@HOLD@) v(xcore.@MID@) v(xcore.env) v(hp) v(vref)
* Take steps of up to 2 ns, 25 a carrier period
.option klu
.tran 1n {stop} 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata envelope.txt v(amp) v(pad1) v(a1) v(vbias) v(xcore.@HOLD@) v(xcore.@MID@) v(xcore.env) v(hp) v(vref)
.endc
.end
