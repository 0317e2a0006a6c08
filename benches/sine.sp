sine: SNDR of the whole modulator on transistors, 1024 decisions after 32 settling cycles
* Tone at bin 5 of 1024 (31.25 kHz), so that its 3rd and 5th harmonics (93.75, 156.25 kHz) fall
* in the 200 kHz band and are counted (second review, case 1); -3.5 dBFS. The post script
* (sdm/benchpost.py sine) samples dout once a clock from the first decision after release, drops
* 32 decisions, and computes sndr_db with a Hann window.
.param tclk = {1/6.4e6}
.param xdc = 0
.param xamp = {10**(-3.5/20)} fin = {5/1024/tclk}
.param trst = {30.6*tclk}
.param tramp = 100n
.include sdm_bench.inc
.control
save v(dout) v(xdut.rst)
tran 10n 170.625u 0
wrdata sine.txt v(dout) v(xdut.rst)
.endc
.end
