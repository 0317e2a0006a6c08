ota2_settle: int2's Phi2 step response, for the model's OTA2 slew rate and time constant
* Design bench (no locked row; the model bench runs it through sdm/blockruns.py). The stimulus is
* ota1_settle's, so int1 ends cycle 9 at v1 = -0.164 V; int2's DAC takes +1 FS (y = +1) in cycle
* 10 and vcm otherwise, so in cycle 10's Phi2 v2 moves by c1 v1 - b2 - eps2 v2 = -0.164 - 0.308
* - 0.012 = -0.48 V differential, about the loop's largest int2 step at the peak amplitude.
* Window: Phi2 integrates from p2d's rise to p2's fall, T/2 - 2 td - t_nov = 72.1 ns with the
* slowest timing the architecture allows (td = 1 ns, t_nov = 4 ns).
* Settled value: the same deck again with every phase 4x as long (alterparam tscale = 4).
*   error_pct = 100 |dv2(T) - dv2(4T)| / |dv2(4T)|, dv2 = v2 at p2's fall - v2 at Phi1's end;
*   sr_vus: slew rate from the 10 % to 50 % crossings of the step (run 1), V/us differential;
*   tau_ns: time constant from the 95 % to 99.5 % crossings; tw_ns: the window.
.include ../netlist/int1.spice
.include ../netlist/int2.spice
.option reltol=1e-4
.option klu
.param tc = 156.25n tscale = 1 td = 1n tnov = 4n tr = 0.2n
.param tcs = {tc*tscale}
* cycle k starts at tcs/4 + k tcs (Phi1 first); the stimulus for cycle k starts mid-Phi2 of k-1
.func ts(k) {tcs/4 + (k - 0.25)*tcs}
* the comparator's decision for cycle k settles 5 ns into its Phi1
.func ty(k) {tcs/4 + k*tcs + 5n}

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vss vss 0 0
vcm0 vcm_s 0 {vcm}
rcm vcm_s vcm 25
iib vdd ibias {ibias}

* phases: pX rises t_nov after the other delayed phase falls; pXd = pX delayed by td.
* Bench pulses through 50 ohm, 0.2 ns edges (the logic's hd netlist costs ~12 s a cycle;
* a cross-check with the logic block at ss_hot gave a 74.9 ns window and the same error).
vp1   p1_s   0 pulse(0 {vdd} {tcs/4+td+tnov}   {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
vp1b  p1b_s  0 pulse({vdd} 0 {tcs/4+td+tnov}   {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
vp1d  p1d_s  0 pulse(0 {vdd} {tcs/4+2*td+tnov} {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
vp1db p1db_s 0 pulse({vdd} 0 {tcs/4+2*td+tnov} {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
vp2   p2_s   0 pulse(0 {vdd} {tcs*3/4+td+tnov}   {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
vp2b  p2b_s  0 pulse({vdd} 0 {tcs*3/4+td+tnov}   {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
vp2d  p2d_s  0 pulse(0 {vdd} {tcs*3/4+2*td+tnov} {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
vp2db p2db_s 0 pulse({vdd} 0 {tcs*3/4+2*td+tnov} {tr} {tr} {tcs/2-td-tnov-tr} {tcs})
rp1   p1_s   p1   50
* the comparator's clock pc (logic: rises 0.6 ns after p2d falls, falls with p1)
vpc   pc_s   0 pulse(0 {vdd} {tcs/4+td+0.6n} {tr} {tr} {tcs/2-td-0.6n-tr} {tcs})
rpc   pc_s   pc   50
rp1b  p1b_s  p1b  50
rp1d  p1d_s  p1d  50
rp1db p1db_s p1db 50
rp2   p2_s   p2   50
rp2b  p2b_s  p2b  50
rp2d  p2d_s  p2d  50
rp2db p2db_s p2db 50
* reset held until the end of Phi1 of cycle 6 (the CMFBs settle meanwhile)
vrs  rst_s  0 pwl(0 {vdd} {tcs/4+6.5*tcs+td} {vdd} {tcs/4+6.5*tcs+td+tr} 0)
vrsb rstb_s 0 pwl(0 0 {tcs/4+6.5*tcs+td} 0 {tcs/4+6.5*tcs+td+tr} {vdd})
rrs  rst_s  rst  50
rrsb rstb_s rstb 50

* references: 25 ohm per rail; int1's DAC is the dac block, its decision y from the bench
* (through 50 ohm, 0.2 ns edges, changing 5 ns into Phi1 as the comparator's SR latch does):
* y = 1 up to cycle 7 and in cycle 9, y = 0 in cycle 8
vrp vrp_s 0 {vrefp}
rrp vrp_s vrefp 25
vrn vrn_s 0 {vrefn}
rrn vrn_s vrefn 25
vy  y_s  0 pwl(0 {vdd} {ty(8)} {vdd} {ty(8)+tr} 0 {ty(9)} 0 {ty(9)+tr} {vdd})
vyb yb_s 0 pwl(0 0 {ty(8)} 0 {ty(8)+tr} {vdd} {ty(9)} {vdd} {ty(9)+tr} 0)
ry  y_s  y  50
ryb yb_s yb 50
xdac1 vdd vss y yb vrefp vrefn d1p d1n dac
* int2's DAC: +1 FS (dacp - dacn = +1 V) from mid-Phi1 of cycle 10 to mid-Phi1 of cycle 11,
* vcm otherwise, 25 ohm a rail, 0.2 ns edges
.func td2(k) {tcs/4 + (k + 0.25)*tcs}
vd2p d2p_s 0 pwl(0 {vcm} {td2(10)} {vcm} {td2(10)+tr} {vcm+0.5} {td2(11)} {vcm+0.5} {td2(11)+tr} {vcm})
vd2n d2n_s 0 pwl(0 {vcm} {td2(10)} {vcm} {td2(10)+tr} {vcm-0.5} {td2(11)} {vcm-0.5} {td2(11)+tr} {vcm})
rd2p d2p_s d2p 25
rd2n d2n_s d2n 25

* x, each side about vcm through 100 ohm: +1 FS up to cycle 7 (y = 1: v1 stays 0), 0 in
* cycle 8 (y = 0: v1 = +b1 = +0.154 V), -1 FS in cycle 9 (y = 1: the step), 0 after
vxp xp_s 0 pwl(0 {vcm+0.5} {ts(8)} {vcm+0.5} {ts(8)+tr} {vcm} {ts(9)} {vcm} {ts(9)+tr} {vcm-0.5}
+ {ts(10)} {vcm-0.5} {ts(10)+tr} {vcm})
vxn xn_s 0 pwl(0 {vcm-0.5} {ts(8)} {vcm-0.5} {ts(8)+tr} {vcm} {ts(9)} {vcm} {ts(9)+tr} {vcm+0.5}
+ {ts(10)} {vcm+0.5} {ts(10)+tr} {vcm})
* int1's v2 input: +0.8 V differential in cycle 9, through 100 ohm a side
vwp wp_s 0 pwl(0 {vcm} {ts(9)} {vcm} {ts(9)+tr} {vcm+0.4} {ts(10)} {vcm+0.4} {ts(10)+tr} {vcm})
vwn wn_s 0 pwl(0 {vcm} {ts(9)} {vcm} {ts(9)+tr} {vcm-0.4} {ts(10)} {vcm-0.4} {ts(10)+tr} {vcm})
rxp xp_s xp 100
rxn xn_s xn 100
rwp wp_s w2p 100
rwn wn_s w2n 100

xint1 vdd vss ibias xp xn d1p d1n w2p w2n v1p v1n vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int1
xint2 vdd vss v1p v1n d2p d2n v2p v2n vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int2
* int2's loads in the loop: the comparator, and int1's Cg (one Cu a side, sampled in Phi1)
xcomp vdd vss v2p v2n pc rstb yc ycb comp
clv2p v2p vss 25f
clv2n v2n vss 25f

.control
save v(v2p) v(v2n)
let tc = 156.25e-9
* run 1: the real phases; cycle 10's Phi1 end, p2 fall, next Phi1 end
let t0 = tc/4 + 10.45*tc
let t1 = tc/4 + 11*tc
let tstop = t1 + 5e-9
tran 1n $&tstop
let v2 = v(v2p) - v(v2n)
meas tran s0 find v2 at=$&t0
meas tran s1 find v2 at=$&t1
let stp = s1 - s0
let tp2 = tc/4 + 10.5*tc
let c10 = s0 + 0.1*stp
let c50 = s0 + 0.5*stp
let c95 = s0 + 0.95*stp
let c995 = s0 + 0.995*stp
meas tran t10 when v2=$&c10 cross=LAST td=$&tp2
meas tran t50 when v2=$&c50 cross=LAST td=$&tp2
meas tran t95 when v2=$&c95 cross=LAST td=$&tp2
meas tran t995 when v2=$&c995 cross=LAST td=$&tp2
let sr_vus = 0.4*abs(stp)/(t50 - t10)/1e6
let tau_ns = (t995 - t95)/ln(10)*1e9
let tw_ns = (tc/2 - 2*1e-9 - 4e-9)*1e9
set sr_vus = $&sr_vus
set tau_ns = $&tau_ns
set tw_ns = $&tw_ns
set s0 = $&s0
set s1 = $&s1
* run 2: every phase 4x as long, and so is the step limit (it reads levels, not crossings)
alterparam tscale = 4
reset
let tcs = 4*tc
let t0 = tcs/4 + 10.45*tcs
let t1 = tcs/4 + 11*tcs
let tstop = t1 + 5e-9
tran 4n $&tstop
let v2 = v(v2p) - v(v2n)
meas tran l0 find v2 at=$&t0
meas tran l1 find v2 at=$&t1
let step_v = l1 - l0
let error_pct = 100*abs(($s1 - $s0) - (l1 - l0))/abs(l1 - l0)
echo "step_v = $&step_v"
echo "error_pct = $&error_pct"
echo "sr_vus = $sr_vus"
echo "tau_ns = $tau_ns"
echo "tw_ns = $tw_ns"
.endc
.end
