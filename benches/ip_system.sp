* sawdem whole extracted IP and trim logic, 20 MHz carrier
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 lead=9u step=1n chip=2u

* Run at ngspice's default reltol, as the whole-circuit decks do
.option reltol=1e-3

* Bits 1 0 0 1
.control
set chips = ( 1 0 0 1 0 1 1 0 )
.endc

* Rate low
vrate rate_logic 0 0

.include system.spice
.end
