* sdm_iq: the I/Q pair, two whole sdm channels (architecture, section 9). Each channel keeps its own
* phase generator, bias, DACs and dout register; only the supply, clock, reset, references and vcm
* are shared. This file only connects blocks.
.subckt sdm_iq vdd vss clk rst_n vrefp vrefn vcm
+ ibias_i xip xin dout_i y_i ibias_q xqp xqn dout_q y_q
xi vdd vss clk_i rst_n xip xin vrefp_i vrefn_i vcm_i ibias_i dout_i y_i sdm
xq vdd vss clk_q rst_n xqp xqn vrefp_q vrefn_q vcm_q ibias_q dout_q y_q sdm
* shared wires: clk, vrefp, vrefn and vcm run ~200 um of met3 from the pin to each channel
* (~0.1 fF/um); the references and vcm 5 um wide to keep their drop in the DAC's charge small
rwcki clk clk_i sky130_fd_pr__res_generic_m3 w=1 l=200 $ est. wire, ~9 ohm
rwckq clk clk_q sky130_fd_pr__res_generic_m3 w=1 l=200 $ est. wire
rwrpi vrefp vrefp_i sky130_fd_pr__res_generic_m3 w=5 l=200 $ est. wire, ~2 ohm
rwrpq vrefp vrefp_q sky130_fd_pr__res_generic_m3 w=5 l=200 $ est. wire
rwrni vrefn vrefn_i sky130_fd_pr__res_generic_m3 w=5 l=200 $ est. wire
rwrnq vrefn vrefn_q sky130_fd_pr__res_generic_m3 w=5 l=200 $ est. wire
rwcmi vcm vcm_i sky130_fd_pr__res_generic_m3 w=5 l=200 $ est. wire
rwcmq vcm vcm_q sky130_fd_pr__res_generic_m3 w=5 l=200 $ est. wire
cwcki clk_i vss 20f $ est. wire load
cwckq clk_q vss 20f $ est. wire load
cwrpi vrefp_i vss 100f $ est. wire load
cwrpq vrefp_q vss 100f $ est. wire load
cwrni vrefn_i vss 100f $ est. wire load
cwrnq vrefn_q vss 100f $ est. wire load
cwcmi vcm_i vss 100f $ est. wire load
cwcmq vcm_q vss 100f $ est. wire load
cwrst rst_n vss 40f $ est. wire load
.ends sdm_iq
