gap: the ROUTED phase generator (flow's final netlist, extracted wire loads) driving int1, int2 and comp
* Run by flow/run.py in its work folder, which holds the files included here:
*   models.spice        ff_cold: the kit's ngspice section ff with low R and C, 1.9 V, -40 C
*   cells.spice         the kit's sky130_fd_sc_hd subcircuits that the routed netlist uses
*   blocks.spice        bias, ota1, int1_caps, ota2, int2_caps, comp (signoff's netlist when run
*                       by signoff: the drawn leaves extracted; else netlist/*.spice) + int1, int2
*   logic_routed.spice  subckt logic_routed: 6_final.v as hd cell instances, every net with its
*                       wire capacitance from 6_final.spef, lumped to vss
* Loads as sdm.spice connects them: int1 and int2 take all eight phases and rst/rstb, comp takes
* pc and rstb; 15 fF a phase net for the top-level wire from the logic to the arrays and 5 fF on
* pc (sdm.spice's estimates: that wire is not drawn yet). Clock, rst_n and y through 100 ohm and
* hd buffers on their own supply, as in benches/phases.sp. T = 156.25 ns; gaps read in cycles 4
* to 9.
.include models.spice
.include cells.spice
.include blocks.spice
.include logic_routed.spice

vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}
vss   vss  0 0
vcm0  vcm_s 0 {vcm}
rcm   vcm_s vcm 25
iib   vdd ibias {ibias}

* clock: 0.2 ns edges, 100 ohm, hd buffer (clk high from 10 ns, cycle k rises at 10n + k*T)
vck   ck0 0 pulse(0 {vdd} 10n 0.2n 0.2n 77.925n 156.25n)
rck   ck0 ck1 100
xbck  ck1 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
* rst_n: low for 2.4 cycles (integrators held), released asynchronously
vrs   rs0 0 pwl(0 0 {10n+2.4*156.25n} 0 {10n+2.4*156.25n+0.2n} {vdd})
rrs   rs0 rs1 100
xbrs  rs1 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
* y: changes 20 ns into each p1, high in even cycles (as the comparator's SR latch would)
vy    y0 0 pulse(0 {vdd} 30n 0.2n 0.2n 156.05n 312.5n)
ry    y0 y1 100
xby   y1 0 0 vddb vddb y sky130_fd_sc_hd__buf_1

xdut  vdd vss clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb y dout pc logic_routed
cwd   dout vss 10f

* the loads: both integrators with their bias, x and both DACs at vcm (25 ohm a rail, 100 ohm
* a side for x), and the comparator on v2
rxp   vcm_s xp 100
rxn   vcm_s xn 100
rd1p  vcm_s d1p 25
rd1n  vcm_s d1n 25
rd2p  vcm_s d2p 25
rd2n  vcm_s d2n 25
xint1 vdd vss ibias xp xn d1p d1n v2p v2n v1p v1n vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int1
xint2 vdd vss v1p v1n d2p d2n v2p v2n vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int2
xcomp vdd vss v2p v2n pc rstb yc ycb comp
cyc   yc  vss 10f
cycb  ycb vss 10f
* top-level wire from the logic to the switch arrays (sdm.spice's estimate)
cwp1   p1   vss 15f
cwp1b  p1b  vss 15f
cwp1d  p1d  vss 15f
cwp1db p1db vss 15f
cwp2   p2   vss 15f
cwp2b  p2b  vss 15f
cwp2d  p2d  vss 15f
cwp2db p2db vss 15f
cwpc   pc   vss 5f

.control
save v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(rst) v(pc)
* max step 0.1 ns, as benches/phases.sp (edges to some +/-30 ps)
tran 0.1n 1580n
let h = 0.5*v(vdd)[0]
let t0 = 10n
let tc = 156.25n
* the release: rst falls after a p1 fall; gaps are read from the next cycle on
meas tran t_rstf when v(rst)=$&h fall=1
let gmin_p1d_p2 = 1e3
let gmin_p2d_p1 = 1e3
let gmin_p1db_p2b = 1e3
let gmin_p2db_p1b = 1e3
let pc_lead_ns = 1e3
let pc_lag_ns = 1e3
let k = 4
while k lt 9
  let tk = t0 + k*tc
  let tkh = tk + tc/2
  let tk1 = tk + tc
  meas tran a1 when v(p1d)=$&h  fall=1 td=$&tk
  meas tran b1 when v(p2)=$&h   rise=1 td=$&tk
  meas tran a2 when v(p2d)=$&h  fall=1 td=$&tkh
  meas tran b2 when v(p1)=$&h   rise=1 td=$&tkh
  meas tran a3 when v(p1db)=$&h rise=1 td=$&tk
  meas tran b3 when v(p2b)=$&h  fall=1 td=$&tk
  meas tran a4 when v(p2db)=$&h rise=1 td=$&tkh
  meas tran b4 when v(p1b)=$&h  fall=1 td=$&tkh
  meas tran c1 when v(p2d)=$&h  fall=1 td=$&tk1
  meas tran c2 when v(pc)=$&h   rise=1 td=$&tk1
  meas tran c3 when v(p1)=$&h   rise=1 td=$&tk1
  let g1 = (b1 - a1)*1e9
  let g2 = (b2 - a2)*1e9
  let g3 = (b3 - a3)*1e9
  let g4 = (b4 - a4)*1e9
  if g1 lt gmin_p1d_p2
    let gmin_p1d_p2 = g1
  end
  if g2 lt gmin_p2d_p1
    let gmin_p2d_p1 = g2
  end
  if g3 lt gmin_p1db_p2b
    let gmin_p1db_p2b = g3
  end
  if g4 lt gmin_p2db_p1b
    let gmin_p2db_p1b = g4
  end
  let lag = (c2 - c1)*1e9
  let lead = (c3 - c2)*1e9
  if lag lt pc_lag_ns
    let pc_lag_ns = lag
  end
  if lead lt pc_lead_ns
    let pc_lead_ns = lead
  end
  let k = k + 1
end
let gap_min_ns = gmin_p1d_p2
if gmin_p2d_p1 lt gap_min_ns
  let gap_min_ns = gmin_p2d_p1
end
if gmin_p1db_p2b lt gap_min_ns
  let gap_min_ns = gmin_p1db_p2b
end
if gmin_p2db_p1b lt gap_min_ns
  let gap_min_ns = gmin_p2db_p1b
end
let rst_release_ns = t_rstf*1e9
echo "rst_release_ns = $&rst_release_ns"
echo "gap_p1d_p2_ns = $&gmin_p1d_p2"
echo "gap_p2d_p1_ns = $&gmin_p2d_p1"
echo "gap_p1db_p2b_ns = $&gmin_p1db_p2b"
echo "gap_p2db_p1b_ns = $&gmin_p2db_p1b"
echo "gap_min_ns = $&gap_min_ns"
echo "pc_lead_ns = $&pc_lead_ns"
echo "pc_lag_ns = $&pc_lag_ns"
.endc
.end
