* sawdem clock squarer duty, carrier through the attenuator's output impedance
.param vdd=1.8 vin_pk=1.0 fc=4.0e7 stop=2u

* Attenuator seen from a1: C1 (two units in series) over C1 || C2 (three short units)
.param c_unit={30*30*2e-15 + 120*0.19e-15} c_short={30*28.9*2e-15 + 117.8*0.19e-15}
.param c_series={c_unit/2} c_total={c_series + 3*c_short} ratio={c_series/c_total}

* Supply and the attenuators' bias level
vsupply vdd 0 {vdd}
vmid vbias 0 {vdd/2}

* Antiphase carrier as the attenuators' open-circuit output, with their bias resistors
bsource1 source1 0 v={ratio*vin_pk}*sin({2*3.141592653589793*fc}*time)
bsource2 source2 0 v={-ratio*vin_pk}*sin({2*3.141592653589793*fc}*time)
csource1 source1 a1 {c_total}
csource2 source2 a2 {c_total}
xbias1 vbias a1 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
xbias2 vbias a2 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1

* Squarer and its logic load
xdut a1 a2 clk vdd 0 sawdem_clksq
xload clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__buf_2
cwire clk_logic 0 5f

.save v(clk)
.tran 0.5n {stop} 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clksq_duty.txt v(clk)
.endc
.end
