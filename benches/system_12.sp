* sawdem whole circuit and trim logic, 12-chip pseudo-random pattern
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 lead=9u

* Run at ngspice's default reltol to save time, as the 8-chip deck does
.option reltol=1e-3

* Bits 0 0 0 0 0 0 of x^7 + x^6 + 1 from seed 1, as the model sends them,
* then 10 us of unmodulated carrier
.control
set chips = ( 0 1 0 1 0 1 0 1 0 1 0 1 )
set idle_time = 10u
.endc

.include system.spice
.end
