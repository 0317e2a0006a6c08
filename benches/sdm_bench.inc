* sdm_bench.inc: the whole modulator on its bench, shared by the dc, sine and startup decks.
* The deck that includes it sets: xdc (DC input, units of FS), xamp (sine amplitude, units of FS),
* fin (sine frequency), trst (time rst_n is released), tramp (supply ramp time; 1 ps = supply on).
* Sources (architecture, section 4): 100 ohm per input side, 25 ohm per reference rail and on vcm,
* clock from a sky130_fd_sc_hd buffer with 0.2 ns edges at its input, rst_n through 100 ohm, 0.2 ns edge.
* Full scale is 1.0 V differential: xp - xn = x * 1.0 V about vcm.
.include ../netlist/int1.spice
.include ../netlist/int2.spice
.include ../netlist/sdm.spice
* supply: ramps with tramp; references, vcm, input CM and ibias ramp with it (finding R6)
vsup vdd_s 0 pwl(0 0 {tramp} {vdd})
rsup vdd_s vdd 0.5
vss vss 0 0
vrp vrp_s 0 pwl(0 0 {tramp} {vrefp})
rrp vrp_s vrefp 25
vrn vrn_s 0 pwl(0 0 {tramp} {vrefn})
rrn vrn_s vrefn 25
vcm0 vcm_s 0 pwl(0 0 {tramp} {vcm})
rcm vcm_s vcm 25
* ibias ramps with the supply: the bench's current source sinks IBIAS from vdd into the ibias pin
iib vdd ibias pwl(0 0 {tramp} {ibias})
* input: DC plus sine, each side half the differential value, through 100 ohm
vxp xp_d 0 pwl(0 0 {tramp} {vcm+xdc/2})
vxpac xp_s xp_d sin(0 {xamp/2} {fin})
rxp xp_s xp 100
vxn xn_d 0 pwl(0 0 {tramp} {vcm-xdc/2})
vxnac xn_s xn_d sin(0 {-xamp/2} {fin})
rxn xn_s xn 100
* clock: bench pulse into an hd buffer (the IP's clock input sees a real cell's edge and impedance)
vck ck_s 0 pulse(0 {vdd} {0.25*tclk} 0.2n 0.2n {tclk/2-0.2n} {tclk})
xckbuf ck_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
* reset: rst_n low from the start, released at trst (the logic releases the integrators at a p1 end)
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
rrst rst_s rst_n 100
xdut vdd vss clk rst_n xp xn vrefp vrefn vcm ibias dout y sdm
* dout's load: an hd flop's D pin of the decimator that follows (est. 5 fF with wiring)
cdout dout vss 5f
* KLU sparse solver: 1.4x faster than the default on this ~560-MOSFET circuit (60-clock probe runs)
.option klu
* ngspice's own counts (iterations, time points, CPU seconds), printed by the decks' rusage
.option acct
