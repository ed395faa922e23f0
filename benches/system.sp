* sawdem whole circuit and trim logic, 20 MHz carrier
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 lead=9u step=1n chip=2u

* Run at ngspice's default reltol to save time; the figures stay within
* 0.03 mV and 0.1% of those at 1e-4
.option reltol=1e-3

* Bits 1 0 0 1 and 10 us of unmodulated carrier, then the 12-chip message
* and 10 us more
.include message_12.spice
.control
set second_chips = ( $chips )
set chips = ( 1 0 0 1 0 1 1 0 )
set idle_time = 10u
.endc

* Rate low
vrate rate_logic 0 0

.include system.spice
.end
