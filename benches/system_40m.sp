* sawdem whole circuit and trim logic, 40 MHz carrier
* Half the 20 MHz decks' time step, so a carrier period holds as many steps
.param vdd=1.8 vin_pk=5.0 fc=40e6 depth=0.2 lead=6u step=0.5n chip=2u

* Run at ngspice's default reltol to save time; at tt the supply current
* moved 0.3% and hp_edge_mv 0.3 mV from those at 1e-4, chip errors and
* calibration time not at all
.option reltol=1e-3

* Bits 1 0 0 1
.control
set chips = ( 1 0 0 1 0 1 1 0 )
.endc

* Rate low
vrate rate_logic 0 0

.include system.spice
.end
