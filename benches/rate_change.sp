* sawdem whole circuit and trim logic, rate changed on the idle carrier, 20 MHz
* after is the rate once changed (1 high, 500 kb/s). The search runs at the
* other rate, the rate changes 2 us before the chips start (reset is released
* at 4 us, so the chips start at 4 us + lead), and the chips go at the new rate.
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 lead=10u step=1n after=1
.param before={1-after} chip={2u-after*1u} switch={2u+lead}

* Run at ngspice's default reltol, as the other whole-circuit decks do
.option reltol=1e-3

* Bits 1 0 0 1, which start with a high chip
.control
set chips = ( 1 0 0 1 0 1 1 0 )
.endc

* Rate from power-up, changed on the idle carrier
vrate rate_logic 0 pwl(0 0 1u {before*vdd} {switch} {before*vdd} {switch+2n} {after*vdd})

.include system.spice
.end
