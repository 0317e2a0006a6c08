* int1_caps: first-integrator capacitor network (Cs1, Cg, Cint1 per side), its CMOS TG switches
* and the Cint1 reset TGs. Delaying, non-inverting, bottom-plate sampled (architecture section 2):
*   Phi1: Cs1 bottom <- x (p1d), Cg bottom <- v2 CROSSED (p1d), tops -> vcm (p1)
*   Phi2: Cs1 bottom <- dac (p2d), Cg bottom <- vcm (p2d), tops -> summing node (p2)
*   v1p[n+1] = v1p[n] + (Cs1/Cint1)(xp - dacp) + (Cg/Cint1)(v2n - vcm), so differentially
*   v1[n+1] = v1[n] + b1 (x - y Vref) - gr v2, b1 = 12/78, gr = 1/78.
* Cs1 and Cg share one top-plate node (tp/tn) and one pair of top-plate switches: both go to vcm
* in Phi1 and to the summing node in Phi2, so one pair serves both; the bottom plates are driven
* separately. Charge moved = sum C_i * (bottom step), independent of the top-node strays.
* Unit Cu = cap_mim_m3_1 3.4 x 3.4 um (25.2 fF). c0 (top plate) to the summing/vcm side, c1 (metal3
* bottom plate) to the driven side. m=N mult=N: N units, mismatch sigma scaled by 1/sqrt(N).
*
* Switches: all nfet_01v8_lvt/pfet_01v8_lvt TGs with L = 0.5 um (a regular-Vt TG is 196 kohm near
* 0.85 V at ss_cold 1.7 V). Ron from benches/ron.sp (kohm), as ss_cold 1.7 V -40 C / tt:
*   type  Wn/Wp um   max over 0.4..1.4 V   at 0.4 V     at 0.9 V     at 1.4 V
*   ta    1/1        24.7 / 12.3           2.6 / 2.8    17.9 / 6.7   9.1 / 8.8
*   tb    2/4         7.3 / 3.1            1.2 / 1.3     6.5 / 2.6   2.1 / 2.1
*   tc    4/4         5.9 / 2.9            0.57/ 0.65    3.6 / 1.5   2.1 / 2.1
*   td    6/6         3.8 / 1.8            0.37/ 0.42    2.3 / 0.98  1.3 / 1.3
*   tr    2/2        12.0 / 5.9            1.2 / 1.3     7.9 / 3.2   4.3 / 4.2
* Phi2 charge path of Cs1 (325 fF with Cg): tb at dac level (0.4 or 1.4 V: <= 2.1 k) + td at vcm
* (2.3 k) = 4.4 kohm: tau 1.4 ns at ss_cold, against the 2 Ron Cs1 <= 6 ns limit.
* Phi1 sampling: tb (<= 7.3 k) + tc (3.6 k) on 325 fF: tau 3.5 ns, 20 tau in the ~70 ns window.
*
* Strays (g error budget: <= 2 % of g, i.e. <= 0.5 fF of unintended charge path onto Cg). Drawn in
* layout/int1.py; this netlist holds no wire capacitors (the extraction brings them, and LVS
* refuses ideal elements). Extracted (Magic, capacitance only), p side, fF:
*  - top node tp: 28 to vss, 21 to sump, 1.1 to vcm: it sits at vcm in Phi1 and at the virtual
*    ground in Phi2 (sump and tp are one node then), so these move no charge. 5.3 to outp acts as
*    Cint1 in Phi2 (gres: -0.27 %).
*  - sump: 21 to vss (feedback factor only), 1.6 to sumn, 0.35 to each of p2 and p2b (td's own
*    gate lines, complementary).
*  - every unit carries ~1.44 fF of its own met4 plate over its met3 plate beside the MIM (Cint1
*    122 fF over 78 units), plus ~0.08 fF from its neighbours' top plates onto its bottom plate:
*    the same in every unit, so the ratios stay (gres: -0.16 %).
*  - driven nets onto sump / tp beyond that: bgp 0.08 / 0.02, v2n 0 / 0.003, bsp 0.84 / 0.03,
*    xp and dacp 0 / 0.006. bsp-sump (Cs1's neighbour fringe) moves x into v1 in Phi1 and back out
*    in Phi2: a feed-in of x to int2 of 0.28 % of b1, no change of g (gres reads int1 at the end of
*    Phi2; read in Phi1 it took this as +0.84 % of gr). The gres post script prints these
*    couplings from each run's extracted netlist (sdm/coupling.py).
* Layout: 58 dummy units (ring) have both plates on vss, shorted devices that LVS drops, so they
* are not listed here. td is drawn as 3 fingers of 2 um, tc and the tb pfet as 2 of 2 um (LVS
* merges parallel fingers; one device each here).
* Measured (benches/gres.sp, int1 -> int2): schematic gr = 0.012815 at tt (1/78 = 0.012821),
* 0.012810..0.012815 over tt, ss_cold, ss_hot, ff_cold; eps1 = 5.6e-5 at tt. Extracted bias, ota1
* and int1_caps (other blocks schematic), int1 read at the end of Phi2: g = 0.012722 at tt
* (gr 0.012736). Corners and mismatch: README.
* Phase-net gate load of this cell (both sides, all L = 0.5 um, lvt): p1 8 um n, p1b 8 um p,
* p1d 6 um n, p1db 10 um p, p2 12 um n, p2b 12 um p, p2d 6 um n, p2db 10 um p, rst 4 um n,
* rstb 4 um p (gate area W x 0.5 um; ~4 fF/um of W at full inversion).
.subckt int1_caps vdd vss xp xn dacp dacn v2p v2n sump sumn outp outn vcm rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db

* ---- p side -----------------------------------------------------------------------------
* Cint1p = 78 Cu = 1.97 pF: sets gr = Cg/Cint1 = 1/78 and b1 = 12/78; kT/C is not the limit.
xcint_p sump outp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=78 mult=78
* Cs1p = 12 Cu = 302 fF: samples x in Phi1, takes the DAC level in Phi2 (input gain = DAC gain).
xcs1_p  tp bsp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=12 mult=12
* Cgp = 1 Cu = 25.2 fF: samples v2n (crossed: resonator feedback is negative).
xcg_p   tp bgp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1 mult=1
* tb: Cs1 bottom <- xp on p1d (x spans 0.4..1.4 V: 7.3 k worst at ss_cold)
xs1n_p xp p1d  bsp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1p_p xp p1db bsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* tb: Cs1 bottom <- dacp on p2d (dac at 0.4 or 1.4 V: 1.2 / 2.1 k at ss_cold)
xs2n_p dacp p2d  bsp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2p_p dacp p2db bsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ta: Cg bottom <- v2n on p1d (v2n 0.5..1.3 V, 25 fF: tau <= 0.6 ns)
xs5n_p v2n p1d  bgp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs5p_p v2n p1db bgp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* ta: Cg bottom <- vcm on p2d (17.9 k at 0.9 V, 25 fF: tau 0.45 ns)
xs6n_p vcm p2d  bgp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6p_p vcm p2db bgp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* tc: top plates -> vcm on p1 (opens first: signal-independent injection, common mode)
xs3n_p vcm p1  tp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3p_p vcm p1b tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* td: top plates -> summing node on p2 (in the OTA loop: 2.3 k keeps its pole past 200 MHz)
xs4n_p sump p2  tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs4p_p sump p2b tp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* tr: Cint1 reset across sump-outp (static in operation; 12 k x 1.97 pF = 24 ns at ss_cold)
xsrn_p sump rst  outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsrp_p sump rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- n side (mirror) ----------------------------------------------------------------------
xcint_n sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=78 mult=78
xcs1_n  tn bsn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=12 mult=12
* Cgn samples v2p (crossed)
xcg_n   tn bgn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1 mult=1
xs1n_n xn p1d  bsn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1p_n xn p1db bsn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2n_n dacn p2d  bsn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2p_n dacn p2db bsn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs5n_n v2p p1d  bgn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs5p_n v2p p1db bgn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6n_n vcm p2d  bgn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6p_n vcm p2db bgn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3n_n vcm p1  tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3p_n vcm p1b tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs4n_n sumn p2  tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs4p_n sumn p2b tn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsrn_n sumn rst  outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsrp_n sumn rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends int1_caps
