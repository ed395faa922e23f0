* sawdem core
* Envelope path and comparator, as drawn in the core layout.

.subckt sawdem_core a1 a2 hp vref hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias vdd vss
xpeak a1 a2 env vdd vss sawdem_peak
xhpf env hp vref hold vdd vss sawdem_hpf
xcomp hp vref hold hyst_en tp tn data ibias vdd vss sawdem_comp
xdac trim4 trim3 trim2 trim1 trim0 tp tn ibias vdd vss sawdem_trimdac
.ends sawdem_core
