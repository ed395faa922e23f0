* sawdem
* Attenuators, reference, core, clock squarer and the standard cells between
* the analog blocks and the trim logic. Nodes ending in _logic face the logic.

.include sawdem_core.spice

.subckt sawdem ac1 ac2 data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic ibias vdd vss

* Input stage
xatt1 ac1 a1 vbias vdd vss sawdem_atten
xatt2 ac2 a2 vbias vdd vss sawdem_atten
xref vref vbias ibias vdd vss sawdem_ref

* Envelope path and comparator
xcore a1 a2 hp sum vref hold hyst_en rate trim4 trim3 trim2 trim1 trim0 data ibias vdd vss sawdem_core

* Carrier clock
xclock a1 a2 clk vdd vss sawdem_clksq

* Back-channel load modulators
xlmod1 ac1 tx vdd vss sawdem_lmod
xlmod2 ac2 tx vdd vss sawdem_lmod

* Logic interface
xinterface clk data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic trim4 trim3 trim2 trim1 trim0 hold hyst_en rate tx vdd vss sawdem_interface
.ends sawdem

* Standard cells to and from the logic
.subckt sawdem_interface clk data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic trim4 trim3 trim2 trim1 trim0 hold hyst_en rate tx vdd vss
xclkbuf clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__buf_2
xcompbuf data vss vss vdd vdd comp_logic sky130_fd_sc_hd__buf_2
xtrim4buf trim4_logic vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3buf trim3_logic vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2buf trim2_logic vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1buf trim1_logic vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0buf trim0_logic vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xholdbuf hold_logic vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xhystbuf hyst_en_logic vss vss vdd vdd hyst_en sky130_fd_sc_hd__buf_2
xratebuf rate_logic vss vss vdd vdd rate sky130_fd_sc_hd__buf_2
xtxbuf tx_logic vss vss vdd vdd tx sky130_fd_sc_hd__buf_2
.ends sawdem_interface
