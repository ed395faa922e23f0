* sawdem attenuator overdrive, 5.5 V on the pads
.param vdd=1.98 vin_pk=5.5 fc=20e6

.include ../spice/sawdem_core.spice

* Supply and bias
vsupply vdd 0 {vdd}
ibias_source vdd ibias 10u

* Antiphase carriers through 50 ohm
vsource1 source1 0 sin(0 {vin_pk} {fc})
vsource2 source2 0 sin(0 {-vin_pk} {fc})
rsource1 source1 pad1 50
rsource2 source2 pad2 50

* Attenuators, reference and core, hold low, hysteresis on, mid-code
xatt1 pad1 a1 vbias vdd 0 sawdem_atten
xatt2 pad2 a2 vbias vdd 0 sawdem_atten
xref vref vbias ibias vdd 0 sawdem_ref
xcore a1 a2 hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 data ibias vdd 0 sawdem_core
vhold hold 0 0
vhyst hyst_en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
cdata data 0 20f

.save v(pad1) v(xatt1.mid) v(a1) v(pad2) v(xatt2.mid) v(a2)
.tran 0.5n 3u 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata overdrive.txt v(pad1) v(xatt1.mid) v(a1) v(pad2) v(xatt2.mid) v(a2)
.endc
.end
