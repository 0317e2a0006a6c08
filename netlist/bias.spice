* bias: mirror of the bench current IBIAS (10 uA, sunk from vdd INTO pin ibias) and the gate
* voltages for both OTAs (shared: ota2 keeps ota1's current densities).
*   vbn  : NMOS current-source gate; bias unit nfet_01v8 W=8/L=1 (2 x 4 um) carries 10 uA
*   vbp  : PMOS current-source gate; unit pfet_01v8 W=16/L=1 (4 x 4 um) carries 10 uA, set by a
*          cascoded replica so that its Vsd matches the OTA fold sources' (mirror error < 2 %)
*   vbnc : NMOS cascode gate: OTA sink Vds 0.19 / 0.17 / 0.23 / 0.14 V (Vdsat 0.08-0.12 V)
*   vbpc : PMOS cascode gate: OTA fold-source Vsd 0.26 / 0.20 / 0.29 / 0.22 V (Vdsat 0.12-0.15 V)
*          (tt / ss_cold / ss_hot / ff_cold, schematic operating point)
* Node voltages at tt: vbn 0.670, vbnc 0.933, vbp 0.685, vbpc 0.444 V.
* Current: IBIAS 10 + vbp branch 10 + vbnc branch 2.5 + vbpc branch 2.5 = 24.9 uA at tt
* (24.2-24.9 uA over the corners; budget 30 uA including IBIAS).
* No loop inside: the vbpc branch hangs on vbn alone, the vbp branch on vbn and vbpc, the vbnc
* branch on vbp and vbpc, so the cell needs no start-up circuit.
.subckt bias vdd vss ibias vbn vbnc vbp vbpc
* pin ibias and net vbn are one metal net: a metal-1 jumper (kit resistor, ~0.1 ohm) joins the two
* port names
R0 ibias vbn sky130_fd_pr__res_generic_m1 w=1 l=1
* IBIAS diode: vbn = Vgs at 10 uA in one unit (1.25 uA/square, moderate inversion). MN0, MNB and MND
* are drawn in one row of 2 um fingers (MN0 and MNB interdigitated ABBA by finger pairs, MND at
* its end), hence nf=4 for MN0 and MNB
XMN0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* vbp branch, 10 uA: a unit NMOS sink pulls from a unit PMOS with its cascode; the diode is taken at
* the cascode's drain (low-voltage cascode mirror)
XMNB vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMPB xb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* replica cascode at the OTA cascodes' density (0.31 uA/square): xb sits where the fold nodes sit
XMPBC vbp vbpc xb vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* vbnc branch, 2.5 uA: quarter PMOS unit (cascoded) into a narrow long NMOS diode, 12x the unit's
* current density, so vbnc = Vgs(cascode) + ~0.19 V
XMPC xc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCC vbnc vbpc xc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vbpc branch, 2.5 uA: quarter NMOS unit pulls from a narrow long PMOS diode to vdd, so
* vdd - vbpc = Vsg(cascode) + Vsd(source). W=1.5: W=1 gave 0.35 V of fold-source Vsd at ss_hot
* (ota2's +0.8 V output then pressed its cascode: 55.8 dB); W=2 left 0.18 V at ss_cold.
XMND vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bias
