ron: on-resistance of the integrator switch types over 0.4-1.4 V (design bench)
* Each CMOS transmission gate (TG) is closed as the phase drivers hold it: nfet gate at vdd,
* pfet gate at vss, bodies at vss/vdd. Node a is swept 0.4..1.4 V (the signal range of x, v1,
* v2 and the references); 1 uA is pushed into node b; Ron = (v(b)-v(a))/1 uA (a few mV: linear).
* All switches are nfet_01v8_lvt/pfet_01v8_lvt, L = 0.5 um: a regular 1/1 um TG reaches
* 196 kohm near 0.85 V at ss_cold 1.7 V (both devices at threshold), so it is not used.
vdd vdd 0 {vdd}
vss vss 0 0
vs a 0 0.9
* ta: Wn/Wp = 1/1 um (Cg, Cd and Cdac2 vcm switches: 25..100 fF)
*   kohm max/0.4/0.9/1.4 V: ss_cold 24.7/2.6/17.9/9.1, tt 12.3/2.8/6.7/8.8, ss_hot 17.9/4.3/12.7/11.0, ff_cold 8.2/1.7/3.5/6.6
xna a vdd ba vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpa a vss ba vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
ia 0 ba 1u
* tb: Wn/Wp = 2/4 um (bottom plates of Cs1, Cs2, Cdac2 to x, dac, v1)
*   kohm max/0.4/0.9/1.4 V: ss_cold 7.3/1.2/6.5/2.1, tt 3.1/1.3/2.6/2.1, ss_hot 4.6/2.0/4.2/2.5, ff_cold 2.1/0.85/1.5/1.6
xnb a vdd bb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb a vss bb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
ib 0 bb 1u
* tc: Wn/Wp = 4/4 um (top plates to vcm in phi1; int2 bottom plates to vcm in phi2)
*   kohm max/0.4/0.9/1.4 V: ss_cold 5.9/0.57/3.6/2.1, tt 2.9/0.65/1.5/2.1, ss_hot 4.1/0.95/2.8/2.5, ff_cold 2.0/0.41/0.84/1.6
xnc a vdd bc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpc a vss bc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
ic 0 bc 1u
* td: Wn/Wp = 6/6 um (top plates to the summing node in phi2)
*   kohm max/0.4/0.9/1.4 V: ss_cold 3.8/0.37/2.3/1.3, tt 1.8/0.42/0.98/1.3, ss_hot 2.6/0.62/1.8/1.6, ff_cold 1.2/0.27/0.54/1.0
xnd a vdd bd vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpd a vss bd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
id 0 bd 1u
* tr: Wn/Wp = 2/2 um (Cint reset)
*   kohm max/0.4/0.9/1.4 V: ss_cold 12.0/1.2/7.9/4.3, tt 5.9/1.3/3.2/4.2, ss_hot 8.5/2.0/5.8/5.2, ff_cold 4.0/0.85/1.8/3.2
xnr a vdd br vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpr a vss br vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
ir 0 br 1u
.control
save v(a) v(ba) v(bb) v(bc) v(bd) v(br)
dc vs 0.4 1.4 0.01
let ra = (v(ba)-v(a))/1e-6
meas dc ron_a_max max ra
meas dc ron_a_0p4 find ra at=0.4
meas dc ron_a_0p9 find ra at=0.9
meas dc ron_a_1p4 find ra at=1.4
let rb = (v(bb)-v(a))/1e-6
meas dc ron_b_max max rb
meas dc ron_b_0p4 find rb at=0.4
meas dc ron_b_0p9 find rb at=0.9
meas dc ron_b_1p4 find rb at=1.4
let rc = (v(bc)-v(a))/1e-6
meas dc ron_c_max max rc
meas dc ron_c_0p4 find rc at=0.4
meas dc ron_c_0p9 find rc at=0.9
meas dc ron_c_1p4 find rc at=1.4
let rd = (v(bd)-v(a))/1e-6
meas dc ron_d_max max rd
meas dc ron_d_0p4 find rd at=0.4
meas dc ron_d_0p9 find rd at=0.9
meas dc ron_d_1p4 find rd at=1.4
let rr = (v(br)-v(a))/1e-6
meas dc ron_r_max max rr
meas dc ron_r_0p4 find rr at=0.4
meas dc ron_r_0p9 find rr at=0.9
meas dc ron_r_1p4 find rr at=1.4
echo "ron_a_max = $&ron_a_max"
echo "ron_a_0p4 = $&ron_a_0p4"
echo "ron_a_0p9 = $&ron_a_0p9"
echo "ron_a_1p4 = $&ron_a_1p4"
echo "ron_b_max = $&ron_b_max"
echo "ron_b_0p4 = $&ron_b_0p4"
echo "ron_b_0p9 = $&ron_b_0p9"
echo "ron_b_1p4 = $&ron_b_1p4"
echo "ron_c_max = $&ron_c_max"
echo "ron_c_0p4 = $&ron_c_0p4"
echo "ron_c_0p9 = $&ron_c_0p9"
echo "ron_c_1p4 = $&ron_c_1p4"
echo "ron_d_max = $&ron_d_max"
echo "ron_d_0p4 = $&ron_d_0p4"
echo "ron_d_0p9 = $&ron_d_0p9"
echo "ron_d_1p4 = $&ron_d_1p4"
echo "ron_r_max = $&ron_r_max"
echo "ron_r_0p4 = $&ron_r_0p4"
echo "ron_r_0p9 = $&ron_r_0p9"
echo "ron_r_1p4 = $&ron_r_1p4"
.endc
.end
