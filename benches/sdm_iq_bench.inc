* sdm_iq_bench.inc: the I/Q pair on the bench, shared by the dc_iq and crosstalk decks. The deck
* sets each channel's input: xdc_i, xamp_i, fin_i and xdc_q, xamp_q, fin_q (units of FS and Hz),
* and the sources' trst and tramp (bench_sources.inc). Each channel has its own IBIAS source and
* its own 100 ohm per input side; the references, vcm, clock and reset are the bench's, shared.
.include ../netlist/int1.spice
.include ../netlist/int2.spice
.include ../netlist/sdm.spice
.include ../netlist/sdm_iq.spice
.include bench_sources.inc
iibi vdd ibias_i pwl(0 0 {tramp} {ibias})
iibq vdd ibias_q pwl(0 0 {tramp} {ibias})
* I input
vxip xip_d 0 pwl(0 0 {tramp} {vcm+xdc_i/2})
vxipac xip_s xip_d sin(0 {xamp_i/2} {fin_i})
rxip xip_s xip 100
vxin xin_d 0 pwl(0 0 {tramp} {vcm-xdc_i/2})
vxinac xin_s xin_d sin(0 {-xamp_i/2} {fin_i})
rxin xin_s xin 100
* Q input
vxqp xqp_d 0 pwl(0 0 {tramp} {vcm+xdc_q/2})
vxqpac xqp_s xqp_d sin(0 {xamp_q/2} {fin_q})
rxqp xqp_s xqp 100
vxqn xqn_d 0 pwl(0 0 {tramp} {vcm-xdc_q/2})
vxqnac xqn_s xqn_d sin(0 {-xamp_q/2} {fin_q})
rxqn xqn_s xqn 100
xdut vdd vss clk rst_n vrefp vrefn vcm ibias_i xip xin dout_i y_i ibias_q xqp xqn dout_q y_q sdm_iq
* each dout drives an hd flop's D pin of the decimator (est. 5 fF with wiring)
cdouti dout_i vss 5f
cdoutq dout_q vss 5f
