* sawdem clock squarer start level and duty
.include @HEADER@
.include @NETLIST@
.param vdd=@VDD@ vin_pk=1.0 fc=20e6
.param ramp_start=2u ramp_end=5u stop=6u

* Supply and bias from the bench
vsupply vdd 0 {vdd}
vbias vbias 0 {vdd/2}

* Carrier ramped up from nothing, through 50 ohm at each pad
vamp amp 0 pwl(0 0 {ramp_start} 0 {ramp_end} 1)
bsource1 source1 0 v={vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
bsource2 source2 0 v={-vin_pk}*v(amp)*sin({2*3.141592653589793*fc}*time)
rsource1 source1 pad1 50
rsource2 source2 pad2 50
xatten1 pad1 a1 vbias vdd 0 sawdem_atten
xatten2 pad2 a2 vbias vdd 0 sawdem_atten
xclock a1 a2 clk vdd 0 sawdem_clksq
cclk clk 0 10f

.save v(amp) v(clk)
.option klu
.tran 0.1n {stop} 0 0.2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock_run.txt v(amp) v(clk)
.endc
.end
