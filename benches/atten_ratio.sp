* sawdem attenuator ratio at the carrier
.param vdd=1.8

* Supply, and the reference's decoupled tap through about its divider resistance
vsupply vdd 0 {vdd}
vmid bias_mid 0 {vdd/2}
rbias bias_mid vbias 30k
cbias vbias 0 10p

* Carrier source of 50 ohm at the pad
vsource source 0 dc 0 ac 1
rsource source pad 50

xdut pad out vbias vdd 0 sawdem_atten

* Load out with the peak detector's follower input, about 150 fF at 20 MHz in an AC run of
* the attenuator schematic driving the core at tt; the clock squarer is left off
cload out 0 150f

.ac lin 5 10e6 30e6

.control
set num_threads=1
run
let gain = mag(v(out)) / mag(v(pad))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata atten_ratio.txt gain
.endc
.end
