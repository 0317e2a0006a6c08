crosstalk: the I/Q pair on transistors, a -3.5 dBFS tone on I and a DC input on Q
* Tone at bin 5 of 1024 (31.25 kHz), as the sine deck. Q converts +0.1 FS: a small DC that puts
* its own idle tones far out of band. The crosstalk command bench (sdm/crosstalk.py) sets the stop
* time for the record's length and reads the tone's line in each channel's bitstream.
.param tclk = {1/6.4e6}
.param xdc_i = 0
.param xamp_i = {10**(-3.5/20)} fin_i = {5/1024/tclk}
.param xdc_q = 0.1
.param xamp_q = 0 fin_q = 1k
.param trst = {30.6*tclk}
.param tramp = 100n
.include sdm_iq_bench.inc
.control
save v(dout_i) v(dout_q) v(xdut.xi.rst) v(xdut.xq.rst)
tran 10n 170.625u 0
rusage all
wrdata xt_i.txt v(dout_i) v(xdut.xi.rst)
wrdata xt_q.txt v(dout_q) v(xdut.xq.rst)
.endc
.end
