* sawdem whole circuit and trim logic, 20 MHz carrier, long pattern
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 lead=9u step=1n chip=2u

* Bits 0 1 1 0 0 1 0 1 1 0, which leave the idle level with a single low chip
.control
set chips = ( 0 1 1 0 1 0 0 1 0 1 1 0 0 1 1 0 1 0 0 1 )
.endc

* Rate low
vrate rate_logic 0 0

.include system.spice
.end
