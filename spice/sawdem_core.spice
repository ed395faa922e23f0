* sawdem core
* Envelope path and comparator, as drawn in the core layout.

.subckt sawdem_core a1 a2 hp sum vref hold hyst_en rate trim4 trim3 trim2 trim1 trim0 data ibias vdd vss
xpeak a1 a2 env rate vdd vss sawdem_peak
xhpf env hp sum vref hold rate ibias vdd vss sawdem_hpf

* hp falls as the carrier rises, so it takes the inverting input
xcomp vref hp hold hyst_en tp tn data ibias vdd vss sawdem_comp
xdac trim4 trim3 trim2 trim1 trim0 tp tn ibias vdd vss sawdem_trimdac
.ends sawdem_core
