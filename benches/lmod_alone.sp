* sawdem load modulator alone, switch node with tx high at 40 MHz and 5.5 V
.param vdd=1.8 vin_pk=5.5 fc=4.0e7 stop=1u

* Supply, and tx high from the kit buffer that drives it in the interface
vsupply vdd 0 {vdd}
vtx_logic tx_logic 0 {vdd}
xbuffer tx_logic 0 0 vdd vdd tx sky130_fd_sc_hd__buf_2

* Carrier at the pad through 50 ohm, as stiff as the tank at its resonance
vsource source 0 sin(0 {vin_pk} {fc})
rsource source pad 50

xdut pad tx vdd 0 sawdem_lmod

.save v(pad) v(xdut.sw) i(vsource)
.tran 0.25n {stop} 0 0.25n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lmod_alone.txt v(pad) v(xdut.sw) i(vsource)
.endc
.end
