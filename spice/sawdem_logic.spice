* sawdem trim logic
* sawdem_cal compiled by Verilator and run by d_cosim. The bridges stand for
* the flops' own pins, so their edges are those of a small flop output.

.subckt sawdem_logic clk_logic rst_n tx_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic cal_done
asense [clk_logic rst_n tx_logic comp_logic] [clk_digital rst_digital tx_digital comp_digital] logic_input
adut [clk_digital rst_digital tx_digital comp_digital]
+ [trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital hold_digital hyst_digital done_digital] logic_cal
adrive [trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital hold_digital hyst_digital done_digital]
+ [trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic hold_logic hyst_en_logic cal_done] logic_output
.model logic_input adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p
.model logic_cal d_cosim simulation="$ROOT/build/cosim/sawdem_cal_cosim.so"
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.ends sawdem_logic
