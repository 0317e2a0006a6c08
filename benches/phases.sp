phases: two-phase generator, reset release and dout register (logic), phase outputs loaded
* No locked row, two project rows (pc_lead, pc_lag). The clock, rst_n and y come through hd
* buffers on their own supply (vddb), so i(vdd) is the logic's alone, with its 80 fF loads.
* T = 156.25 ns.
.param tck = 156.25n
vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}

* clock: 0.2 ns edges, 100 ohm, hd buffer (clk high from 10 ns, cycle k rises at 10n + k*T)
vck   ck0 0 pulse(0 {vdd} 10n 0.2n 0.2n 77.925n 156.25n)
rck   ck0 ck1 100
xbck  ck1 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
* rst_n: low for 3.4 cycles, then high; low again 10.7 -> 11.2 cycles (asynchronous assert)
vrs   rs0 0 pwl(0 0 {10n+3.4*tck} 0 {10n+3.4*tck+0.2n} {vdd} {10n+10.7*tck} {vdd} {10n+10.7*tck+0.2n} 0
+                {10n+11.2*tck} 0 {10n+11.2*tck+0.2n} {vdd})
rrs   rs0 rs1 100
xbrs  rs1 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
* y: changes 20 ns into each p1, high in even cycles (as the comparator's SR latch would)
vy    y0 0 pulse(0 {vdd} 30n 0.2n 0.2n 156.05n 312.5n)
ry    y0 y1 100
xby   y1 0 0 vddb vddb y sky130_fd_sc_hd__buf_1

xdut  vdd 0 clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb y dout pc logic

* loads: TG gates of the switch arrays (~80 fF per phase and complement, per reset line)
cl1 p1   0 80f
cl2 p1b  0 80f
cl3 p1d  0 80f
cl4 p1db 0 80f
cl5 p2   0 80f
cl6 p2b  0 80f
cl7 p2d  0 80f
cl8 p2db 0 80f
cl9 rst  0 80f
cl10 rstb 0 80f
cl11 dout 0 10f
* comparator clock: the StrongARM's clock gates (~6 fF) and the top-level wire (5 fF)
cl12 pc   0 11f

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(rst) v(rst_n) v(dout) v(pc) i(vdd)
* max step 0.1 ns: edges are read to some +/-30 ps (0.5 ns gave +/-0.2 ns); pulse times are
* literals and the max step is no 10-20 ps divisor of them (ngspice stalls at such a breakpoint)
tran 0.1n 1900n
let h = 0.5*v(vdd)[0]
let vh = v(vdd)[0]
let t0 = 10n
let tc = 156.25n
* gaps, measured in cycle 6 (after the reset release)
let t6 = t0 + 6*tc
let t6h = t6 + tc/2
meas tran t_p1r  when v(p1)=$&h  rise=1 td=$&t6
meas tran t_p1f  when v(p1)=$&h  fall=1 td=$&t6
meas tran t_p1df when v(p1d)=$&h fall=1 td=$&t6
meas tran t_p1bf when v(p1b)=$&h rise=1 td=$&t6h
meas tran t_p2r  when v(p2)=$&h  rise=1 td=$&t6
meas tran t_p2dr when v(p2d)=$&h rise=1 td=$&t6
meas tran t_p2f  when v(p2)=$&h  fall=1 td=$&t6h
meas tran t_p2df when v(p2d)=$&h fall=1 td=$&t6h
meas tran t_p1r2 when v(p1)=$&h  rise=1 td=$&t6h
* the complements' gaps (pfet side of the TGs): p1db up -> p2b down, p2db up -> p1b down
let t7 = t6 + tc
meas tran t_p1dbr when v(p1db)=$&h rise=1 td=$&t6h
meas tran t_p2bf  when v(p2b)=$&h  fall=1 td=$&t6h
meas tran t_p2dbr when v(p2db)=$&h rise=1 td=$&t7
meas tran t_p1bf2 when v(p1b)=$&h  fall=1 td=$&t7
let gap_p1db_p2b_ns = (t_p2bf - t_p1dbr)*1e9
let gap_p2db_p1b_ns = (t_p1bf2 - t_p2dbr)*1e9
let gap_p1d_p2_ns = (t_p2r - t_p1df)*1e9
let gap_p2d_p1_ns = (t_p1r2 - t_p2df)*1e9
let dly_p1_p1d_ns = (t_p1df - t_p1f)*1e9
let dly_p2_p2d_ns = (t_p2df - t_p2f)*1e9
let win_p2_ns = (t_p2f - t_p2dr)*1e9
let width_p1_ns = (t_p1f - t_p1r)*1e9
let skew_p1b_ps = (t_p1bf - t_p1f)*1e12
echo "gap_p1d_p2_ns = $&gap_p1d_p2_ns"
echo "gap_p2d_p1_ns = $&gap_p2d_p1_ns"
echo "gap_p1db_p2b_ns = $&gap_p1db_p2b_ns"
echo "gap_p2db_p1b_ns = $&gap_p2db_p1b_ns"
echo "dly_p1_p1d_ns = $&dly_p1_p1d_ns"
echo "dly_p2_p2d_ns = $&dly_p2_p2d_ns"
echo "win_p2_ns = $&win_p2_ns"
echo "width_p1_ns = $&width_p1_ns"
echo "skew_p1b_ps = $&skew_p1b_ps"
* comparator clock in cycle 6: pc rises after p2d falls and ahead of p1
meas tran t_p2df6 when v(p2d)=$&h fall=1 td=$&t6
meas tran t_pcr   when v(pc)=$&h  rise=1 td=$&t6
let pc_lag_ns = (t_pcr - t_p2df6)*1e9
let pc_lead_ns = (t_p1r - t_pcr)*1e9
echo "pc_lag_ns = $&pc_lag_ns"
echo "pc_lead_ns = $&pc_lead_ns"
* reset release: rst falls between a p1 fall and the next p2 rise
meas tran t_rstf when v(rst)=$&h fall=1
let tw = t_rstf - 10n
meas tran t_p1fr when v(p1)=$&h fall=1 td=$&tw
meas tran t_p2rr when v(p2)=$&h rise=1 td=$&tw
let rst_release_ok = (t_p1fr lt t_rstf) & (t_rstf lt t_p2rr) & ((t_p2rr - t_p1fr) lt 10n)
let rst_after_p1_ns = (t_rstf - t_p1fr)*1e9
echo "rst_release_ok = $&rst_release_ok"
echo "rst_after_p1_ns = $&rst_after_p1_ns"
* asynchronous assertion: rst rises and dout clears promptly after rst_n falls
meas tran t_rsnf when v(rst_n)=$&h fall=1
meas tran t_rstr when v(rst)=$&h rise=1 td=$&t_rsnf
let rst_assert_ns = (t_rstr - t_rsnf)*1e9
echo "rst_assert_ns = $&rst_assert_ns"
* dout follows y (registered on p2's rise): y is 1 in even cycles; check cycles 4 to 9
let dout_ok = 1
let k = 4
while k lt 10
  let ts = t0 + (k + 0.9)*tc
  meas tran dk find v(dout) at=$&ts
  let want = (k % 2) eq 0
  let got = dk gt h
  if got ne want
    let dout_ok = 0
  end
  let k = k + 1
end
* dout's delay after clk's rise at the logic's pin, both edges (cycles 6 and 7): the decimator's
* input delay
let t6e = t6 - 20n
let t7e = t7 - 20n
meas tran t_ckr6 when v(clk)=$&h rise=1 td=$&t6e
meas tran t_ckr7 when v(clk)=$&h rise=1 td=$&t7e
meas tran t_do6  when v(dout)=$&h cross=1 td=$&t_ckr6
meas tran t_do7  when v(dout)=$&h cross=1 td=$&t_ckr7
let dout_dly6_ns = (t_do6 - t_ckr6)*1e9
let dout_dly7_ns = (t_do7 - t_ckr7)*1e9
echo "dout_dly6_ns = $&dout_dly6_ns"
echo "dout_dly7_ns = $&dout_dly7_ns"
let ta = t_rsnf + 5n
meas tran dclr find v(dout) at=$&ta
let dout_ok = dout_ok & (dclr lt 0.1*vh)
echo "dout_ok = $&dout_ok"
* supply current of the logic with its loads, cycles 5 to 10
let ti1 = t0 + 5*tc
let ti2 = t0 + 10*tc
meas tran iavg avg i(vdd) from=$&ti1 to=$&ti2
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
