* A synthetic cells file in the form signoff writes for a run (for tests/test_coupling.py):
* int1_caps as an extraction with known coupling capacitors onto the summing nodes.
* int1_caps, extracted by Magic
.subckt int1_caps vdd vss xp xn dacp dacn v2p v2n sump sumn outp outn vcm rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
X0 tp bsp sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X1 tn bsn sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X2 tp bgp sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X3 tn bgn sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
Cw0 bgp sump 1e-16
Cw1 sump v2n 2.5e-16
Cw2 bgn sumn 0.3f
Cw3 bsp sump 8e-16
Cw4 bsn sumn 8e-16
Cw5 xp sump 1e-17
Cw6 dacn sumn 2e-17
Cw7 outp sump 1.2e-13
.ends int1_caps
