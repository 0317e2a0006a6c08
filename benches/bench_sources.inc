* bench_sources.inc: the bench's shared sources, included by sdm_bench.inc (one channel) and
* sdm_iq_bench.inc (the I/Q pair). The deck sets tclk, trst (time rst_n is released) and tramp
* (supply ramp time; 1 ps = supply on).
* Sources (architecture, section 4): 25 ohm per reference rail and on vcm, 0.5 ohm of supply,
* clock from a sky130_fd_sc_hd buffer with 0.2 ns edges at its input, rst_n through 100 ohm, 0.2 ns edge.
* supply: ramps with tramp; references and vcm ramp with it (finding R6)
vsup vdd_s 0 pwl(0 0 {tramp} {vdd})
rsup vdd_s vdd 0.5
vss vss 0 0
vrp vrp_s 0 pwl(0 0 {tramp} {vrefp})
rrp vrp_s vrefp 25
vrn vrn_s 0 pwl(0 0 {tramp} {vrefn})
rrn vrn_s vrefn 25
vcm0 vcm_s 0 pwl(0 0 {tramp} {vcm})
rcm vcm_s vcm 25
* clock: bench pulse into an hd buffer (the IP's clock input sees a real cell's edge and impedance)
vck ck_s 0 pulse(0 {vdd} {0.25*tclk} 0.2n 0.2n {tclk/2-0.2n} {tclk})
xckbuf ck_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
* reset: rst_n low from the start, released at trst (the logic releases the integrators at a p1 end)
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
rrst rst_s rst_n 100
* KLU sparse solver: 1.4x faster than the default on this ~560-MOSFET circuit (60-clock probe runs)
.option klu
* charge tolerance under the charge of the logic's storage nodes (1 to 2 fF at 1.8 V): at the
* default 1e-14 C their truncation error went unchecked, and a flop could settle in its other state
* across one long step (failure notes, entries 47 and 50); the transient costs about 1.8 times more
.option chgtol=1e-15
* ngspice's own counts (iterations, time points, CPU seconds), printed by the decks' rusage
.option acct
