* sdm_bench.inc: the whole modulator on its bench, shared by the dc, sine and startup decks.
* The deck that includes it sets: xdc (DC input, units of FS), xamp (sine amplitude, units of FS),
* fin (sine frequency), and the sources' trst and tramp (bench_sources.inc).
* Input: 100 ohm per side. Full scale is 1.0 V differential: xp - xn = x * 1.0 V about vcm.
.include ../netlist/int1.spice
.include ../netlist/int2.spice
.include ../netlist/sdm.spice
.include bench_sources.inc
* ibias ramps with the supply: the bench's current source sinks IBIAS from vdd into the ibias pin
iib vdd ibias pwl(0 0 {tramp} {ibias})
* input: DC plus sine, each side half the differential value, through 100 ohm
vxp xp_d 0 pwl(0 0 {tramp} {vcm+xdc/2})
vxpac xp_s xp_d sin(0 {xamp/2} {fin})
rxp xp_s xp 100
vxn xn_d 0 pwl(0 0 {tramp} {vcm-xdc/2})
vxnac xn_s xn_d sin(0 {-xamp/2} {fin})
rxn xn_s xn 100
xdut vdd vss clk rst_n xp xn vrefp vrefn vcm ibias dout y sdm
* dout's load: an hd flop's D pin of the decimator that follows (est. 5 fF with wiring)
cdout dout vss 5f
