comp: StrongARM comparator offset (bisection), decision time at 10 mV overdrive, supply current
* Clock (pc in the modulator) from an hd buffer (0.2 ns edges, 100 ohm); inputs vcm +/- vd/2 through 100 ohm
* a side; y/yb load: the two dac cells of the modulator (with Cs1 and Cdac2 on their
* outputs) and the dout flop's D pin. offset_mv: vd at which y flips, by 12-step
* bisections over +/-60 mV (resolution 0.03 mV), from either previous decision.
* rst_y_ok: with rstb low (modulator reset) and an input that decides y = 0, y is forced to 1
* and yb to 0; rstb rises 0.5 ns after a p1 falls (as logic releases), y stays 1 through that
* p2 and the next p1 decides y = 0 (review F3).
.options reltol=1e-4
vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}

vck   ck0 0 pulse(0 {vdd} 10n 0.2n 0.2n 77.925n 156.25n)
rck   ck0 ck1 100
xbck  ck1 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4

* inputs: vcm, a DC half-difference (bisection) and a +/-5 mV square wave (decision time)
vcmi  cmi  0 {vcm}
vdp   ip1 cmi dc 0
vsp   ip2 ip1 pulse(0 0 127n 1n 1n 155.25n 312.5n)
rip   ip2 inp 100
vdn   in1 cmi dc 0
vsn   in2 in1 pulse(0 0 127n 1n 1n 155.25n 312.5n)
rin   in2 inn 100

* rstb: high (converting) through 100 ohm with 0.2 ns edges; the reset test alters it
vrb   rb0 0 pwl(0 {vdd} 2u {vdd})
rrb   rb0 rstb 100

xdut  vdd 0 inp inn clk rstb y yb comp

* next stages: the int1 and int2 dac cells, references through 25 ohm, and the dout flop
vrp   rp0 0 {vrefp}
rrp   rp0 vrefp 25
vrn   rn0 0 {vrefn}
rrn   rn0 vrefn 25
xdac1 vdd 0 y yb vrefp vrefn d1p d1n dac
xdac2 vdd 0 y yb vrefp vrefn d2p d2n dac
cs1p  d1p 0 302f
cs1n  d1n 0 302f
cs2p  d2p 0 101f
cs2n  d2n 0 101f
xff   ckff y 0 0 vddb vddb qff sky130_fd_sc_hd__dfxtp_1
vckff ckff 0 0

.control
save v(vdd) v(y) v(yb) v(clk) v(d1p) v(vrefp) i(vdd)
* --- offset: bisection on vd = v(inp) - v(inn), once from each previous decision: a
*     first p1 with vd +/-150 mV sets y, the second p1 (166 ns) tests vd (y read at
*     175 ns); offset_mv is the mean of the two trip points, hyst_mv their difference
*     (the memory of the last y). Vectors used across tran runs are made first.
*     The bisection and reset runs read levels only, so their steps may grow to 2 ns. The
*     timing run keeps 0.1 ns for its crossings.
let pre = 150m
let ntrip = 0
let trip1 = 0
let trip0 = 0
let lo = 0
let hi = 0
let vd = 0
let yl = 0
let vh = 0
while ntrip lt 2
  let lo = -60m
  let hi = 60m
  let pp = pre/2
  let pn = -pre/2
  alter @vsp[pulse] = [ $&pp 0 127n 1n 1n 1u 2u ]
  alter @vsn[pulse] = [ $&pn 0 127n 1n 1n 1u 2u ]
  let k = 0
  while k lt 12
    let vd = (lo + hi)/2
    let hp = vd/2
    let hn = -vd/2
    alter vdp dc = $&hp
    alter vdn dc = $&hn
    tran 2n 175n
    let yl = v(y)[length(v(y)) - 1]
    let vh = v(vdd)[0]/2
    if yl gt vh
      let hi = vd
    else
      let lo = vd
    end
    let k = k + 1
  end
  if ntrip eq 0
    let trip1 = (lo + hi)/2
  else
    let trip0 = (lo + hi)/2
  end
  let pre = -pre
  let ntrip = ntrip + 1
end
let vos = (trip1 + trip0)/2
let offset_mv = vos*1e3
let hyst_mv = (trip1 - trip0)*1e3
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
* --- decision time and current: vd = vos -/+ 10 mV, alternating each cycle
let hp = vos/2
let hn = -vos/2
alter vdp dc = $&hp
alter vdn dc = $&hn
alter @vsp[pulse] = [ -5m 5m 127n 1n 1n 155.25n 312.5n ]
alter @vsn[pulse] = [ 5m -5m 127n 1n 1n 155.25n 312.5n ]
tran 20p 960n 0 0.1n
let h = v(vdd)[0]/2
meas tran tc1 when v(clk)=$&h rise=2
meas tran tc2 when v(clk)=$&h rise=3
meas tran ty1 when v(y)=$&h rise=1 td=$&tc1
meas tran ty2 when v(y)=$&h fall=1 td=$&tc2
let tdec_rise_ns = (ty1 - tc1)*1e9
let tdec_fall_ns = (ty2 - tc2)*1e9
let tdec_ns = tdec_rise_ns
if tdec_fall_ns gt tdec_ns
  let tdec_ns = tdec_fall_ns
end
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
* average supply current of the comparator (y toggling every cycle, its worst case)
meas tran iavg avg i(vdd) from=156.25n to=937.5n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
* --- reset: rstb low until 0.5 ns after the p1 of cycle 2 falls (401.3 ns), input -150 mV
*     (y = 0 if decided). Read y, yb at the end of cycle 1's p1 (236 ns, under reset), in
*     cycle 2's p2 after the release (442 ns) and at the end of cycle 3's p1 (549 ns).
alter vdp dc = -75m
alter vdn dc = 75m
alter @vsp[pulse] = [ 0 0 127n 1n 1n 155.25n 312.5n ]
alter @vsn[pulse] = [ 0 0 127n 1n 1n 155.25n 312.5n ]
let vh = v(vdd)[0]
alter @vrb[pwl] = [ 0 0 401.3n 0 401.5n $&vh 2u $&vh ]
tran 2n 560n
let h = v(vdd)[0]/2
meas tran yr1 find v(y) at=236n
meas tran ybr1 find v(yb) at=236n
meas tran yr2 find v(y) at=442n
meas tran ybr2 find v(yb) at=442n
meas tran yr3 find v(y) at=549n
meas tran ybr3 find v(yb) at=549n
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
