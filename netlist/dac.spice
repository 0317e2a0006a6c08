* dac: 1-bit reference multiplexer of CMOS transmission gates, one per integrator.
*   y = 1: dacp = vrefp, dacn = vrefn;  y = 0: dacp = vrefn, dacn = vrefp.
*   y/yb come from the comparator's SR latch and settle early in p1; the integrator
*   reads dacp/dacn in p2 (Cs1 = 0.3 pF a side in int1, Cdac2 = 0.1 pF in int2).
*   Each gate passes one fixed level: at vrefp = 1.4 V the pfet conducts (Vsg = 1.4 V)
*   and the nfet is nearly off (Vgs = 0.3 V at 1.7 V); at vrefn = 0.4 V the reverse. The
*   weak partner is kept small: it makes each switch a full CMOS gate that still conducts
*   while the references ramp with vdd at start-up, at little extra load on y/yb.
*   Sizing: conducting device Ron <= 1 kohm at ss_cold, 1.7 V; with 25 ohm of reference
*   and the integrator's own series switches the DAC adds < 0.3 ns to a settling time
*   constant of several ns (settles << 0.1 % within the ~72 ns p2 window).
*   Load on y and on yb per instance: W = 0.84 + 1.5 (nfet) + 0.84 + 7 (pfet) um at
*   L = 0.15 um, about 20 fF.
.subckt dac vdd vss y yb vrefp vrefn dacp dacn
* dacp <- vrefp when y = 1: pfet carries 1.4 V (7/0.15, two fingers, dacp on the shared middle
* drain: 0.78 kohm at tt, 0.98 kohm at ss_cold; a first 4 um cut gave 1.70 kohm at ss_cold)
xm1 dacp y  vrefp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm2 dacp yb vrefp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 pd=7.58 as=2.03 ps=15.16
* dacp <- vrefn when y = 0: nfet carries 0.4 V (1.5/0.15: 0.78 kohm at tt, 0.87 kohm at ss_cold)
xm3 dacp yb vrefn vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 as=0.435  ad=0.435  ps=3.58 pd=3.58
xm4 dacp y  vrefn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* dacn <- vrefn when y = 1 (mirror of xm3/xm4)
xm5 dacn y  vrefn vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 as=0.435  ad=0.435  ps=3.58 pd=3.58
xm6 dacn yb vrefn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* dacn <- vrefp when y = 0 (mirror of xm1/xm2)
xm7 dacn yb vrefp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm8 dacn y  vrefp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 pd=7.58 as=2.03 ps=15.16
.ends dac
