* sawdem whole circuit and trim logic at 500 kb/s, 20 MHz carrier
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 lead=9u step=1n chip=1u

* Run at ngspice's default reltol, as the 250 kb/s decks do
.option reltol=1e-3

* The 12-chip message in 1 us chips
.include message_12.spice

* Rate high from power-up
vrate rate_logic 0 pwl(0 0 1u {vdd})

.include system.spice
.end
