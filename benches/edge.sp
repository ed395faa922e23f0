* sawdem envelope edge delay, 50 ohm carrier source at the pads
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 later=0 rate=0 gap=2u

.include edge.spice
.end
