comp: StrongARM comparator on OTA2's output, offset and resolution (bisections), decision time, supply current
* The comparator decides on int2's outputs as in the loop: ota2 with its bias, CMFB and int2_caps,
* phases from bench pulses through 50 ohm with the logic's shortest pc lead over p1. int2's reset
* shorts Cint2 in every p1 after the decision, so each p2 puts v2 = c1 v1 on the outputs, v1
* (from 100 ohm a side) sampled in the p1 before; the DAC inputs of int2 sit at vcm.
* v2's other loads: int1's Cg branch (one Cu a side, switched as in int1_caps).
* y/yb load: the two dac cells of the modulator (with Cs1 and Cdac2 on their outputs) and the
* dout flop's D pin.
* Trip points: 12-step bisections on v1 over +/-60 mV, once from each previous decision (v1 =
* +/-150 mV up to cycle ncyc, then the tested level for cycle ncyc + 2). Each trip is the mean of
* the final bracket's held v2, read just before pc rises.
*   offset_mv = (trip1 + trip0)/2, hyst_mv = trip1 - trip0,
*   resolution_mv = max(|trip1|, |trip0|): the least |v2| decided right from either previous y.
* rst_y_ok: with rstb low (modulator reset) and v2 = -150 mV, y is forced to 1 and yb to 0;
* rstb rises 0.5 ns after a p1 falls (as logic releases), y stays 1 through that p2 and the next
* p1 decides y = 0 (review F3).
.include ../netlist/int2.spice
.options reltol=1e-4
* reltol 1e-4 throughout: at the default the StrongARM's evaluation is crossed in steps of up to
* 250 ps, which lose v2 at its inputs and decide wrong on a few mV (failure notes, entry 56)
.option klu noinit
.param tc = 156.25n td = 1n tnov = 1.9n tr = 0.2n tpc = 0.4n
* cycle k starts at ts(k), when p2d of cycle k - 1 begins to fall; Phi1 first
.func ts(k) {tc/4 + k*tc}

vdd   vdd  0 {vdd}
vdda  vdda 0 {vdd}
vddb  vddb 0 {vdd}
vss   vss  0 0
vcm0  vcm_s 0 {vcm}
rcm   vcm_s vcm 25
iib   vdda ibias {ibias}
xbias vdda vss ibias vbn vbnc vbp vbpc bias

* PHASES
* pX rises tnov after the other delayed phase falls; pXd is pX delayed by td
vp1   p1_s   0 pulse(0 {vdd} {tc/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp1b  p1b_s  0 pulse({vdd} 0 {tc/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp1d  p1d_s  0 pulse(0 {vdd} {tc/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp1db p1db_s 0 pulse({vdd} 0 {tc/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2   p2_s   0 pulse(0 {vdd} {tc*3/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2b  p2b_s  0 pulse({vdd} 0 {tc*3/4+td+tnov}   {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2d  p2d_s  0 pulse(0 {vdd} {tc*3/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
vp2db p2db_s 0 pulse({vdd} 0 {tc*3/4+2*td+tnov} {tr} {tr} {tc/2-td-tnov-tr} {tc})
rp1   p1_s   p1   50
rp1b  p1b_s  p1b  50
rp1d  p1d_s  p1d  50
rp1db p1db_s p1db 50
rp2   p2_s   p2   50
rp2b  p2b_s  p2b  50
rp2d  p2d_s  p2d  50
rp2db p2db_s p2db 50

* pc from an hd buffer: it rises about 0.6 ns after p2d falls and 1.3 ns before p1, the logic's
* shortest lead, so a slow decision meets Phi1's kick as soon as it can in the loop
vck   ck0 0 pulse(0 {vdd} {tc/4+td+tpc} {tr} {tr} {tc/2-td-tpc-2*tr} {tc})
rck   ck0 ck1 100
xbck  ck1 vss vss vddb vddb clk sky130_fd_sc_hd__buf_4

* int2's reset: high from the start to the end of cycle 0's p1, then from 2 ns after each p1
* rises (the decision is made) to p1d's fall
vrs   rs_s  0 pulse({vdd} 0 {tc*3/4+td} {tr} {tr} {tc/2+tnov+2n-tr} {tc})
vrsb  rsb_s 0 pulse(0 {vdd} {tc*3/4+td} {tr} {tr} {tc/2+tnov+2n-tr} {tc})
rrs   rs_s  rst  50
rrsb  rsb_s rstb2 50

* v1 about vcm through 100 ohm a side: a level (bisection) and a square wave (decision time)
vv1p  v1p_a vcm_s pwl(0 0 2u 0)
vv1n  v1n_a vcm_s pwl(0 0 2u 0)
vsqp  v1p_s v1p_a pulse(0 0 {tc*3/4} 1n 1n {tc-1n} {2*tc})
vsqn  v1n_s v1n_a pulse(0 0 {tc*3/4} 1n 1n {tc-1n} {2*tc})
rv1p  v1p_s v1p 100
rv1n  v1n_s v1n 100

xint2 vdda vss v1p v1n vcm vcm v2p v2n vcm vbn vbnc vbp vbpc rst rstb2
+ p1 p1b p1d p1db p2 p2b p2d p2db int2
* OTA2's CMFB node and outputs start near their settled levels (cmfb 0.66 V at tt, about vbn):
* the switched-capacitor loop halves a CM error a cycle, and from the operating point alone
* (cmfb 0.9 V, outputs near 0 V) it took eight cycles. v2_cm_v reports the CM at the decision
.ic v(xint2.cmfb)=0.66 v(v2p)=0.88 v(v2n)=0.88

* int1's Cg branch a side: bottom on v2 (crossed) in p1d and vcm in p2d, top on vcm in p1 and on
* int1's summing node (a virtual ground, vcm here) in p2
xcgp  cgtp cgbp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1 mult=1
xg1np v2n p1d  cgbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg1pp v2n p1db cgbp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg2np vcm p2d  cgbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg2pp vcm p2db cgbp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg3np vcm p1   cgtp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg3pp vcm p1b  cgtp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg4np vcm p2   cgtp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xg4pp vcm p2b  cgtp vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xcgn  cgtn cgbn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1 mult=1
xg1nn v2p p1d  cgbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg1pn v2p p1db cgbn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg2nn vcm p2d  cgbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg2pn vcm p2db cgbn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg3nn vcm p1   cgtn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg3pn vcm p1b  cgtn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg4nn vcm p2   cgtn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xg4pn vcm p2b  cgtn vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* est. wire load: v2 to int1
cwv2p v2p vss 5f
* est. wire load
cwv2n v2n vss 5f

* time-point grid: 40 bench pulses of 100 ps from just before the tested decision's pc, so that
* ngspice crosses the StrongARM's evaluation in steps of 50 ps at most. With steps of up to 2 ns
* around it the trip points came out 30 times too wide at ff_cold (0.36 against 0.012 mV)
vgrid grid 0 pulse(0 1 0 20p 20p 10p 100p 40)
rgrid grid 0 1meg

* rstb: high (converting) through 100 ohm with 0.2 ns edges; the reset test alters it
vrb   rb0 0 pwl(0 {vdd} 2u {vdd})
rrb   rb0 rstb 100

xdut  vdd vss v2p v2n clk rstb y yb comp

* NEXT STAGES
* the int1 and int2 dac cells, references through 25 ohm, and the dout flop
vrp   rp0 0 {vrefp}
rrp   rp0 vrefp 25
vrn   rn0 0 {vrefn}
rrn   rn0 vrefn 25
xdac1 vdd vss y yb vrefp vrefn d1p d1n dac
xdac2 vdd vss y yb vrefp vrefn d2p d2n dac
cs1p  d1p vss 302f
cs1n  d1n vss 302f
cs2p  d2p vss 101f
cs2n  d2n vss 101f
xff   ckff y vss vss vddb vddb qff sky130_fd_sc_hd__dfxtp_1
vckff ckff 0 0

.control
save v(vdd) v(y) v(yb) v(clk) v(p1) v(d1p) v(vrefp) v(v2p) v(v2n) i(vdd)
let tc = 156.25e-9
let td = 1e-9
let ncyc = 3
* --- trip points: v1 = pre up to mid-p2 of cycle ncyc, then vd; y after the p1 of cycle
*     ncyc + 2 is the decision on vd; v2 read just before pc begins to rise. Vectors used
*     across tran runs are made first. Outside the grid the bisections read levels only, so
*     their steps may grow to 2 ns
let tsw = tc/4 + (ncyc + 0.75)*tc
let tsw2 = tsw + 1n
let thold = tc/4 + (ncyc + 2)*tc + td + 0.2n
let tread = tc/4 + (ncyc + 2.5)*tc - 1n
let tstop = tread + 1n
let tgrid = tc/4 + (ncyc + 2)*tc + td
let tsq = tc*3/4
let tstop2 = tc/4 + 6*tc + 1n
let ti0 = tc/4 + tc
let ti1 = tc/4 + 6*tc
let trl = tc/4 + 2.5*tc + 0.5n
let trl2 = trl + 0.2n
let tr1 = tc/4 + 1.5*tc - 2n
let tr2 = tc/4 + 2.75*tc
let tr3 = tc/4 + 3.5*tc - 2n
let tstop3 = tr3 + 1n
let pre = 150m
let ntrip = 0
let trip1 = 0
let trip0 = 0
let v1trip1 = 0
let v1trip0 = 0
let lo = 0
let hi = 0
let vlo = 0
let vhi = 0
let vd = 0
let v2h = 0
let v2cm = 0
let yl = 0
let vh = 0
alter @vgrid[pulse] = [ 0 1 $&tgrid 20p 20p 10p 100p 40 ]
while ntrip lt 2
  let lo = -60m
  let hi = 60m
  let vlo = lo
  let vhi = hi
  let k = 0
  while k lt 12
    let vd = (lo + hi)/2
    let ap = pre/2
    let an = -pre/2
    let bp = vd/2
    let bn = -vd/2
    alter @vv1p[pwl] = [ 0 $&ap $&tsw $&ap $&tsw2 $&bp 2u $&bp ]
    alter @vv1n[pwl] = [ 0 $&an $&tsw $&an $&tsw2 $&bn 2u $&bn ]
    tran 2n $&tstop
    let v2d = v(v2p) - v(v2n)
    let v2c = (v(v2p) + v(v2n))/2
    meas tran v2h find v2d at=$&thold
    meas tran v2cm find v2c at=$&thold
    meas tran yl find v(y) at=$&tread
    let vh = v(vdd)[0]/2
    if yl gt vh
      let hi = vd
      let vhi = v2h
    else
      let lo = vd
      let vlo = v2h
    end
    let k = k + 1
  end
  if ntrip eq 0
    let trip1 = (vlo + vhi)/2
    let v1trip1 = (lo + hi)/2
  else
    let trip0 = (vlo + vhi)/2
    let v1trip0 = (lo + hi)/2
  end
  let pre = -pre
  let ntrip = ntrip + 1
end
let vos = (trip1 + trip0)/2
let offset_mv = vos*1e3
let hyst_mv = (trip1 - trip0)*1e3
let resolution_mv = abs(trip1)*1e3
if abs(trip0) gt abs(trip1)
  let resolution_mv = abs(trip0)*1e3
end
let trip1_mv = trip1*1e3
let trip0_mv = trip0*1e3
echo "trip1_mv = $&trip1_mv"
echo "trip0_mv = $&trip0_mv"
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "resolution_mv = $&resolution_mv"
echo "v2_cm_v = $&v2cm"
* --- decision time and current: v1 = its trip level -/+ 10 mV, the sign changing at each p2's
*     middle, so y rises in cycle 4 and falls in cycle 5. The trip is taken in v1, not in v2:
*     under mismatch OTA2's own offset moves v2 off c1 v1 by more than the 10 mV
let v1os = (v1trip1 + v1trip0)/2
let hp = v1os/2
let hn = -v1os/2
alter @vv1p[pwl] = [ 0 $&hp 2u $&hp ]
alter @vv1n[pwl] = [ 0 $&hn 2u $&hn ]
alter @vsqp[pulse] = [ -5m 5m $&tsq 1n 1n 155.25n 312.5n ]
alter @vsqn[pulse] = [ 5m -5m $&tsq 1n 1n 155.25n 312.5n ]
tran 20p $&tstop2 0 0.1n
let h = v(vdd)[0]/2
meas tran tc1 when v(clk)=$&h rise=5
meas tran tc2 when v(clk)=$&h rise=6
meas tran ty1 when v(y)=$&h rise=1 td=$&tc1
meas tran ty2 when v(y)=$&h fall=1 td=$&tc2
meas tran tp1 when v(p1)=$&h rise=5
let pc_lead_ns = (tp1 - tc1)*1e9
let tdec_rise_ns = (ty1 - tc1)*1e9
let tdec_fall_ns = (ty2 - tc2)*1e9
let tdec_ns = tdec_rise_ns
if tdec_fall_ns gt tdec_ns
  let tdec_ns = tdec_fall_ns
end
echo "pc_lead_ns = $&pc_lead_ns"
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "tdec_ns = $&tdec_ns"
* int1 dac output after a y flip, at the end of that p1 (error against vrefp, ppm of 1 V)
let tq = tc1 + 70n
meas tran vd1 find v(d1p) at=$&tq
meas tran vr1 find v(vrefp) at=$&tq
let dac_err_ppm = abs(vd1 - vr1)*1e6
echo "dac_err_ppm = $&dac_err_ppm"
let vtgt = vr1 - 1m
meas tran td1 when v(d1p)=$&vtgt rise=1 td=$&tc1
let dac_settle_0p1pct_ns = (td1 - ty1)*1e9
echo "dac_settle_0p1pct_ns = $&dac_settle_0p1pct_ns"
* average supply current of the comparator alone (y toggling every cycle, its worst case)
meas tran iavg avg i(vdd) from=$&ti0 to=$&ti1
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
* --- reset: v1 = -150 mV (y = 0 if decided); rstb low until 0.5 ns after the p1 of cycle 2
*     falls. Read y, yb at the end of cycle 1's p1 (under reset), in cycle 2's p2 after the
*     release and at the end of cycle 3's p1
alter @vv1p[pwl] = [ 0 -75m 2u -75m ]
alter @vv1n[pwl] = [ 0 75m 2u 75m ]
alter @vsqp[pulse] = [ 0 0 $&tsq 1n 1n 155.25n 312.5n ]
alter @vsqn[pulse] = [ 0 0 $&tsq 1n 1n 155.25n 312.5n ]
let vh = v(vdd)[0]
alter @vrb[pwl] = [ 0 0 $&trl 0 $&trl2 $&vh 2u $&vh ]
tran 2n $&tstop3
let h = v(vdd)[0]/2
meas tran yr1 find v(y) at=$&tr1
meas tran ybr1 find v(yb) at=$&tr1
meas tran yr2 find v(y) at=$&tr2
meas tran ybr2 find v(yb) at=$&tr2
meas tran yr3 find v(y) at=$&tr3
meas tran ybr3 find v(yb) at=$&tr3
let rst_y_ok = 0
if yr1 gt h
  if ybr1 lt h
    if yr2 gt h
      if ybr2 lt h
        if yr3 lt h
          if ybr3 gt h
            let rst_y_ok = 1
          end
        end
      end
    end
  end
end
echo "rst_y_ok = $&rst_y_ok"
.endc
.end
