dc: bitstream mean of the whole modulator for a DC input, 256 decisions after reset
* Template of the dc command bench's single-channel run (sdm/dcbench.py runs it at x = +0.25 FS for
* idd_ua and the model's agreement, beside the I/Q pair's run of benches/dc_iq.sp); run alone it
* converts x = xdc. It writes time, dout and rst to dc.txt, the integrator outputs to
* states.txt and the comparator clock pc to pc.txt. Reset is released 12.6 clocks in: the supply is up after 0.1 us and both output
* common modes settle within 9.2 clocks of a 1 us ramp at every corner (startup bench).
.param tclk = {1/6.4e6}
.param xdc = 0.5
.param xamp = 0 fin = 1k
.param trst = {12.6*tclk}
.param tramp = 100n
.include sdm_bench.inc
.control
save v(dout) v(xdut.rst) i(vsup) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.pc)
* release at 12.75 clocks, decision 255 read at 268.25 clocks
tran 10n 42.03125u 0
rusage all
* converting window: from clock 14 to the end
meas tran iavg avg i(vsup) from=2.1875u to=42.03125u
let idd_ua = -iavg*1e6
echo "idd_vdd_ua = $&idd_ua"
wrdata dc.txt v(dout) v(xdut.rst)
wrdata states.txt v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
wrdata pc.txt v(xdut.pc)
.endc
.end
