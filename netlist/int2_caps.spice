* int2_caps: second-integrator capacitor network (Cs2, Cdac2, Cd, Cint2 per side), its CMOS TG
* switches and the Cint2 reset TGs. Delaying, non-inverting, bottom-plate sampled:
*   Phi1: Cs2 bottom <- v1 (p1d), Cdac2 bottom <- vcm (p1d), Cd bottom <- own output CROSSED (p1d),
*         tops -> vcm (p1)
*   Phi2: Cs2 bottom <- vcm (p2d), Cdac2 bottom <- dac (p2d), Cd bottom <- vcm (p2d),
*         tops -> summing node (p2)
*   v2p[n+1] = v2p[n] + (Cs2/Cint2)(v1p - vcm) - (Cdac2/Cint2)(dacp - vcm) + (Cd/Cint2)(v2n - vcm),
*   so v2[n+1] = (1 - eps2) v2[n] + c1 v1[n] - b2 y[n], c1 = 13/13, b2 = 4/13, eps2 = 1/13.
* Cs2, Cdac2 and Cd share one top-plate node (tp/tn) and one pair of top-plate switches.
* Unit Cu = cap_mim_m3_1 3.4 x 3.4 um (25.2 fF); c0 top plate to the summing/vcm side.
* Switch types and their Ron (benches/ron.sp, kohm, ss_cold 1.7 V / tt): see int1_caps.spice.
*   ta 1/1 um: 24.7 / 12.3 max;  tb 2/4 um: 7.3 / 3.1 max;  tc 4/4 um: 3.6 / 1.5 at 0.9 V;
*   td 6/6 um: 2.3 / 0.98 at 0.9 V;  tr 2/2 um: 12.0 / 5.9 max.
* Phi2 path of Cs2 (328 fF): tc to vcm (3.6 k) + td (2.3 k): tau 1.9 ns at ss_cold.
* Strays: the top node (tc/td junctions ~8 fF) is at vcm in Phi1 and at the virtual ground in Phi2,
* so it carries no signal charge; c1's error is Cs2:Cint2 matching (13 Cu each) and OTA2 gain.
* Measured (schematic, benches/gres.sp): c1 = 0.9988, eps2 = 0.0774 at tt (1/13 = 0.0769; the
* 0.0005 more is OTA2's finite-gain leak); c1 0.9980..0.9988, eps2 0.0774..0.0775 over 4 corners.
* Phase-net gate load of this cell (both sides, L = 0.5 um, lvt): p1 8 um n, p1b 8 um p, p1d 8 um n,
* p1db 12 um p, p2 12 um n, p2b 12 um p, p2d 14 um n, p2db 18 um p, rst 4 um n, rstb 4 um p.
.subckt int2_caps vdd vss v1p v1n dacp dacn sump sumn outp outn vcm rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db

* ---- p side -----------------------------------------------------------------------------
* Cint2p = 13 Cu = 328 fF: c1 = Cs2/Cint2 = 1 (g = gr c1 lives in int1's 1:78)
xcint_p sump outp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=13 mult=13
* Cs2p = 13 Cu: samples v1p in Phi1
xcs2_p  tp bsp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=13 mult=13
* Cdac2p = 4 Cu: b2 = 4/13 = 0.308 (= 2 c1 b1 / (1 - g) within 1.3 %)
xcdac_p tp bdp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=4 mult=4
* Cdp = 1 Cu: samples outn (crossed): damping eps2 = 1/13 (peak SNDR flat for eps2 3..8 %)
xcd_p   tp bcp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1 mult=1
* tb: Cs2 bottom <- v1p on p1d (v1p 0.65..1.15 V: <= 7.3 k, 330 fF: tau 2.4 ns with tc)
xs1n_p v1p p1d  bsp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1p_p v1p p1db bsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* tc: Cs2 bottom <- vcm on p2d (in the Phi2 loop: 3.6 k at 0.9 V)
xs2n_p vcm p2d  bsp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2p_p vcm p2db bsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ta: Cdac2 bottom <- vcm on p1d (17.9 k, 100 fF: tau 1.8 ns)
xs3n_p vcm p1d  bdp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3p_p vcm p1db bdp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* tb: Cdac2 bottom <- dacp on p2d (0.4 or 1.4 V: <= 2.1 k)
xs4n_p dacp p2d  bdp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4p_p dacp p2db bdp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ta: Cd bottom <- outn on p1d (v2n 0.5..1.3 V, 25 fF: tau <= 0.6 ns)
xs5n_p outn p1d  bcp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs5p_p outn p1db bcp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* ta: Cd bottom <- vcm on p2d
xs6n_p vcm p2d  bcp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6p_p vcm p2db bcp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* tc: top plates -> vcm on p1
xs7n_p vcm p1  tp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs7p_p vcm p1b tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* td: top plates -> summing node on p2 (2.3 k on 454 fF: pole near 150 MHz, past OTA2's crossover)
xs8n_p sump p2  tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs8p_p sump p2b tp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* tr: Cint2 reset across sump-outp (12 k x 328 fF = 4 ns at ss_cold)
xsrn_p sump rst  outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsrp_p sump rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- n side (mirror) ----------------------------------------------------------------------
xcint_n sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=13 mult=13
xcs2_n  tn bsn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=13 mult=13
xcdac_n tn bdn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=4 mult=4
* Cdn samples outp (crossed)
xcd_n   tn bcn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1 mult=1
xs1n_n v1n p1d  bsn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1p_n v1n p1db bsn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2n_n vcm p2d  bsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2p_n vcm p2db bsn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3n_n vcm p1d  bdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3p_n vcm p1db bdn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs4n_n dacn p2d  bdn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4p_n dacn p2db bdn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs5n_n outp p1d  bcn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs5p_n outp p1db bcn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6n_n vcm p2d  bcn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6p_n vcm p2db bcn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs7n_n vcm p1  tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs7p_n vcm p1b tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs8n_n sumn p2  tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs8p_n sumn p2b tn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsrn_n sumn rst  outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsrp_n sumn rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- estimated wires ----------------------------------------------------------------------
* est. wire load: summing node to the OTA2 input
cwsp sump vss 3f
* est. wire load
cwsn sumn vss 3f
* est. wire load: top-plate node to its switches
cwtp tp vss 3f
* est. wire load
cwtn tn vss 3f
.ends int2_caps
