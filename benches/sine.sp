sine: SNDR of the whole modulator on transistors, 1024 decisions after 32 settling cycles
* Tone at bin 5 of 1024 (31.25 kHz), so that its 3rd and 5th harmonics (93.75, 156.25 kHz) fall
* in the 200 kHz band and are counted (second review, case 1); -3.5 dBFS. The sine command bench
* (sdm/sinebench.py) runs this deck, sets its stop time for the record's length, reads dout once a
* clock from the first decision after release and the held integrator outputs, and compares them
* with the model on the same input.
.param tclk = {1/6.4e6}
.param xdc = 0
.param xamp = {10**(-3.5/20)} fin = {5/1024/tclk}
.param trst = {30.6*tclk}
.param tramp = 100n
.include sdm_bench.inc
.control
save v(dout) v(xdut.rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.pc)
tran 10n 170.625u 0
rusage all
wrdata sine.txt v(dout) v(xdut.rst)
wrdata states.txt v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
wrdata pc.txt v(xdut.pc)
.endc
.end
