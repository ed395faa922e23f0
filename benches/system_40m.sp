* sawdem whole circuit and trim logic, 40 MHz carrier
.param vdd=1.8 vin_pk=5.0 fc=40e6 depth=0.2 lead=6u

* Bits 1 0 0 1
.control
set chips = ( 1 0 0 1 0 1 1 0 )
.endc

.include system.spice
.end
