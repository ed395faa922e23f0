* sawdem whole circuit and trim logic, 40 MHz carrier
.param vdd=1.8 vin_pk=5.0 fc=40e6 depth=0.2
.include system.spice
.end
