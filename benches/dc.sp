dc: bitstream mean of the whole modulator for a DC input, 256 decisions after reset
* Template of the dc command bench (sdm/dcbench.py runs it for x = -0.5, +0.25, +0.5 FS in
* parallel, each as its own single-thread ngspice run, and computes err_pos_pct, err_neg_pct and
* idd_ua); run alone it converts x = xdc. It writes time, dout and rst to dc.txt.
.param tclk = {1/6.4e6}
.param xdc = 0.5
.param xamp = 0 fin = 1k
.param trst = {30.6*tclk}
.param tramp = 100n
.include sdm_bench.inc
.control
save v(dout) v(xdut.rst) i(vsup)
tran 10n 47.1875u 0
* converting window: from the release (~31.5 clocks) to the end (34 to 302 clocks of 156.25 ns)
meas tran iavg avg i(vsup) from=5.3125u to=47.1875u
let idd_ua = -iavg*1e6
echo "idd_vdd_ua = $&idd_ua"
wrdata dc.txt v(dout) v(xdut.rst)
.endc
.end
