gres: realised resonator coefficient g (signed), gr, c1, b1, b2, eps1, eps2 of int1 -> int2
* int1 drives int2 as in the loop (int2's Cs2 is int1's load); int1's x and v2 inputs (w2p/w2n)
* come from the bench, int1's DAC sits at vcm and int2's takes two one-cycle pulses (for b2). Loop equations (architecture section 1):
*   v1[n+1] = (1 - eps1) v1[n] + b1 x[n] - gr v2[n] + o1
*   v2[n+1] = (1 - eps2) v2[n] + c1 v1[n] + o2
* o1, o2 are the per-cycle offsets (OTA offset, charge injection) under mismatch: int1's figures
* come from + and - experiments, in which o1 cancels, and int2's from a fit that carries o2.
* int2's v[k] are read at the end of Phi1 of cycle k (both integrators hold then: v1 as int2's
* Cs2 samples it); int1's at the end of Phi2 of cycle k - 1, the same v1[k] once integrated, when
* every bottom plate of int1 sits at its Phi2 level (x and v2 disconnected, DAC and Cg at vcm):
* read in Phi1 instead, the extracted 0.8 fF fringe from Cs1's bottom plates onto the summing
* node carries that cycle's x step into v1 and reads as +0.8 % of g (failure notes, drawn core).
*   int2, cycles 9..19: x = +1, -1 FS in cycles 9, 10 make a one-cycle pulse v1[10] = +b1;
*     x = -1, +1 in 14, 15 make v1[15] = -b1; between, v2 decays. v1[n] and v2[n] are read in
*     cycles 9..19 and eps2, c1 are the least-squares fit of v2[n+1] = k v2[n] + c1 v1[n] + o2
*     (n = 9..18 but 12 and 17; k = 1 - eps2): v1 drifts by int1's own offset under mismatch,
*     so the fit uses the v1 that int2 really sampled. int2's DAC takes +1 FS in cycle 12 and
*     -1 FS in 17; b2 is what those two cycles leave beyond the fit: -(v2[n+1] - k v2[n] -
*     c1 v1[n] - o2) / d[n], averaged over the two.
*   int1, cycles 19..33: x = +1 FS in 19, 20 presets v1 = +2 b1 (~0.31 V); v2 input
*     w2 = +0.5 V diff in 21, 22 and -0.5 V in 23, 24; x = -1 FS in 25..28 presets
*     v1 = -2 b1; w2 = +0.5 V in 29, 30, -0.5 V in 31, 32. With dA..dD the v1 changes over
*     the four two-cycle windows:
*     dv1/dv2 = ((dA - dB) + (dC - dD)) / (4 (w2+ - w2-)),  gr = -dv1/dv2,
*     eps1 = -((dA + dB) - (dC + dD)) / (sum of v1 over the + windows - over the - windows).
*   g = -(dv1/dv2) c1, signed: a wrong crossing of Cg (or of Cs2) makes it negative.
*   b1 = (v1[21] - v1[19]) / 2: two cycles of x = +1 FS with w2 = 0.
* b1, b2, eps1, eps2, gr and c1 are the model's loop coefficients (model bench, sdm/blockruns.py).
* Phases come from bench pulses (50 ohm, 0.2 ns edges) with the architecture's timing, td = 1 ns
* (pX -> pXd) and t_nov = 2.5 ns: with the logic block's hd cells an integrator bench costs
* several times as long (its first cut ~12 s a clock at tt, against ~1 s here), and g is set by
* charge ratios, not by the edges' timing.
.include ../netlist/int1.spice
.include ../netlist/int2.spice
.option klu
.param tc = 156.25n td = 1n tnov = 2.5n tr = 0.2n
* cycle k starts at tc/4 + k tc (Phi1 first); the stimulus for cycle k starts mid-Phi2 of k-1
.func ts(k) {tc/4 + (k - 0.25)*tc}

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vss vss 0 0
vcm0 vcm_s 0 {vcm}
rcm vcm_s vcm 25
iib vdd ibias {ibias}

* phases: pX rises t_nov after the other delayed phase falls; pXd = pX delayed by td
vp1   p1_s   0 pulse(0 {vdd} {tc/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp1b  p1b_s  0 pulse({vdd} 0 {tc/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp1d  p1d_s  0 pulse(0 {vdd} {tc/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp1db p1db_s 0 pulse({vdd} 0 {tc/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2   p2_s   0 pulse(0 {vdd} {tc*3/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2b  p2b_s  0 pulse({vdd} 0 {tc*3/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2d  p2d_s  0 pulse(0 {vdd} {tc*3/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2db p2db_s 0 pulse({vdd} 0 {tc*3/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
rp1   p1_s   p1   50
* the comparator's clock pc (logic: rises 0.6 ns after p2d falls, falls with p1)
vpc   pc_s   0 pulse(0 {vdd} {tc/4+td+0.6n} {tr} {tr} {tc/2-td-0.6n-tr} {tc})
rpc   pc_s   pc   50
rp1b  p1b_s  p1b  50
rp1d  p1d_s  p1d  50
rp1db p1db_s p1db 50
rp2   p2_s   p2   50
rp2b  p2b_s  p2b  50
rp2d  p2d_s  p2d  50
rp2db p2db_s p2db 50
* reset held until the end of Phi1 of cycle 7 (the CMFBs settle meanwhile)
vrs  rst_s  0 pwl(0 {vdd} {tc/4+7.5*tc+td} {vdd} {tc/4+7.5*tc+td+tr} 0)
vrsb rstb_s 0 pwl(0 0 {tc/4+7.5*tc+td} 0 {tc/4+7.5*tc+td+tr} {vdd})
rrs  rst_s  rst  50
rrsb rstb_s rstb 50

* int1's DAC held at vcm, 25 ohm per reference rail. int2's DAC: +1 FS (dacp - dacn = +1 V, as
* y = +1 gives) in cycle 12 and -1 FS in cycle 17, vcm otherwise; each level from mid-Phi1 of its
* cycle to mid-Phi1 of the next, so that it covers the Phi2 in which Cdac2 takes it
rd1p vcm_s d1p 25
rd1n vcm_s d1n 25
.func td2(k) {tc/4 + (k + 0.25)*tc}
vd2p d2p_s 0 pwl(0 {vcm} {td2(12)} {vcm} {td2(12)+0.2n} {vcm+0.5} {td2(13)} {vcm+0.5}
+ {td2(13)+0.2n} {vcm} {td2(17)} {vcm} {td2(17)+0.2n} {vcm-0.5} {td2(18)} {vcm-0.5} {td2(18)+0.2n} {vcm})
vd2n d2n_s 0 pwl(0 {vcm} {td2(12)} {vcm} {td2(12)+0.2n} {vcm-0.5} {td2(13)} {vcm-0.5}
+ {td2(13)+0.2n} {vcm} {td2(17)} {vcm} {td2(17)+0.2n} {vcm+0.5} {td2(18)} {vcm+0.5} {td2(18)+0.2n} {vcm})
rd2p d2p_s d2p 25
rd2n d2n_s d2n 25

* x, each side about vcm through 100 ohm, 0.2 ns edges (x = xp - xn, 1 FS = 1.0 V)
vxp xp_s 0 pwl(0 {vcm} {ts(9)} {vcm} {ts(9)+0.2n} {vcm+0.5}
+ {ts(10)} {vcm+0.5} {ts(10)+0.2n} {vcm-0.5} {ts(11)} {vcm-0.5} {ts(11)+0.2n} {vcm}
+ {ts(14)} {vcm} {ts(14)+0.2n} {vcm-0.5} {ts(15)} {vcm-0.5} {ts(15)+0.2n} {vcm+0.5}
+ {ts(16)} {vcm+0.5} {ts(16)+0.2n} {vcm} {ts(19)} {vcm} {ts(19)+0.2n} {vcm+0.5}
+ {ts(21)} {vcm+0.5} {ts(21)+0.2n} {vcm} {ts(25)} {vcm} {ts(25)+0.2n} {vcm-0.5}
+ {ts(29)} {vcm-0.5} {ts(29)+0.2n} {vcm})
vxn xn_s 0 pwl(0 {vcm} {ts(9)} {vcm} {ts(9)+0.2n} {vcm-0.5}
+ {ts(10)} {vcm-0.5} {ts(10)+0.2n} {vcm+0.5} {ts(11)} {vcm+0.5} {ts(11)+0.2n} {vcm}
+ {ts(14)} {vcm} {ts(14)+0.2n} {vcm+0.5} {ts(15)} {vcm+0.5} {ts(15)+0.2n} {vcm-0.5}
+ {ts(16)} {vcm-0.5} {ts(16)+0.2n} {vcm} {ts(19)} {vcm} {ts(19)+0.2n} {vcm-0.5}
+ {ts(21)} {vcm-0.5} {ts(21)+0.2n} {vcm} {ts(25)} {vcm} {ts(25)+0.2n} {vcm+0.5}
+ {ts(29)} {vcm+0.5} {ts(29)+0.2n} {vcm})
* int1's v2 input w2 = w2p - w2n, +/-0.5 V differential, through 100 ohm a side
vwp wp_s 0 pwl(0 {vcm} {ts(21)} {vcm} {ts(21)+0.2n} {vcm+0.25}
+ {ts(23)} {vcm+0.25} {ts(23)+0.2n} {vcm-0.25} {ts(25)} {vcm-0.25} {ts(25)+0.2n} {vcm}
+ {ts(29)} {vcm} {ts(29)+0.2n} {vcm+0.25} {ts(31)} {vcm+0.25} {ts(31)+0.2n} {vcm-0.25}
+ {ts(33)} {vcm-0.25} {ts(33)+0.2n} {vcm})
vwn wn_s 0 pwl(0 {vcm} {ts(21)} {vcm} {ts(21)+0.2n} {vcm-0.25}
+ {ts(23)} {vcm-0.25} {ts(23)+0.2n} {vcm+0.25} {ts(25)} {vcm+0.25} {ts(25)+0.2n} {vcm}
+ {ts(29)} {vcm} {ts(29)+0.2n} {vcm-0.25} {ts(31)} {vcm-0.25} {ts(31)+0.2n} {vcm+0.25}
+ {ts(33)} {vcm+0.25} {ts(33)+0.2n} {vcm})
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
save v(v1p) v(v1n) v(v2p) v(v2n) v(w2p) v(w2n)
tran 2n 5.274e-06
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let w2 = v(w2p) - v(w2n)
let tc = 156.25e-9
* int1's v[k]: end of Phi2 of cycle k - 1, tc/4 + (k - 0.05) tc (w2 has taken cycle k's value)
foreach k 19 21 23 25 29 31 33
  let tm = tc/4 + ($k - 0.05)*tc
  meas tran a1_$k find v1 at=$&tm
  meas tran aw_$k find w2 at=$&tm
end
* int2: sums for the least-squares fit of y = v2[n+1] on x = v2[n] and z = v1[n], over the
* cycles in which int2's DAC sits at vcm (the DAC cycles 12 and 17 give b2 below)
let nn = 0
let sx = 0
let sz = 0
let sy = 0
let sxx = 0
let sxz = 0
let szz = 0
let sxy = 0
let szy = 0
let k = 9
while k < 19
  let tm = tc/4 + (k + 0.45)*tc
  let tn = tm + tc
  meas tran v2_n find v2 at=$&tm
  meas tran v1_n find v1 at=$&tm
  meas tran v2_next find v2 at=$&tn
  let w = 1
  if k = 12
    let w = 0
    let v2_12 = v2_n
    let v1_12 = v1_n
    let v2_13 = v2_next
  end
  if k = 17
    let w = 0
    let v2_17 = v2_n
    let v1_17 = v1_n
    let v2_18 = v2_next
  end
  let x = v2_n
  let z = v1_n
  let y = v2_next
  let nn = nn + w
  let sx = sx + w*x
  let sz = sz + w*z
  let sy = sy + w*y
  let sxx = sxx + w*x*x
  let sxz = sxz + w*x*z
  let szz = szz + w*z*z
  let sxy = sxy + w*x*y
  let szy = szy + w*z*y
  let k = k + 1
end
let cxx = sxx - sx*sx/nn
let cxz = sxz - sx*sz/nn
let czz = szz - sz*sz/nn
let cxy = sxy - sx*sy/nn
let czy = szy - sz*sy/nn
let det = cxx*czz - cxz*cxz
let keep2 = (cxy*czz - czy*cxz)/det
let c1 = (czy*cxx - cxy*cxz)/det
let eps2 = 1 - keep2
* b2 from the DAC cycles: v2[n+1] = keep2 v2[n] + c1 v1[n] - b2 d[n] + o2, d[12] = +1, d[17] = -1
let o2 = (sy - keep2*sx - c1*sz)/nn
let r12 = v2_13 - keep2*v2_12 - c1*v1_12 - o2
let r17 = v2_18 - keep2*v2_17 - c1*v1_17 - o2
let b2 = (r17 - r12)/2
* int1: the four windows
let da = a1_23 - a1_21
let db = a1_25 - a1_23
let dc = a1_31 - a1_29
let dd = a1_33 - a1_31
let dv1_dv2 = ((da - db) + (dc - dd))/(4*(aw_21 - aw_23))
let gr = -dv1_dv2
let sump = a1_21 + 2*a1_23 + a1_25
let sumn = a1_29 + 2*a1_31 + a1_33
let eps1 = -((da + db) - (dc + dd))/(sump - sumn)
let g = -dv1_dv2*c1
* b1 from x = +1 FS (1.0 V differential) in cycles 19 and 20, w2 = 0: v1[21] - v1[19] = 2 b1
let b1 = (a1_21 - a1_19)/2
echo "g = $&g"
echo "gr = $&gr"
echo "c1 = $&c1"
echo "eps1 = $&eps1"
echo "eps2 = $&eps2"
echo "b1 = $&b1"
echo "b2 = $&b2"
.endc
.end
