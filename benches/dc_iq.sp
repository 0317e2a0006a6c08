dc_iq: bitstream means of the I/Q pair for DC inputs, I at +0.5 FS and Q at -0.5 FS, from one reset
* Template of the dc command bench's pair run (sdm/dcbench.py): the +0.5 FS record is read on I,
* the -0.5 FS record on Q. Timing as benches/dc.sp: reset released 12.6 clocks in, 256 decisions.
* It writes each channel's time, dout and rst to dc_i.txt, dc_q.txt, its held integrator
* outputs to states_i.txt, states_q.txt and its comparator clock pc to pc_i.txt, pc_q.txt.
.param tclk = {1/6.4e6}
.param xdc_i = 0.5
.param xdc_q = -0.5
.param xamp_i = 0 fin_i = 1k
.param xamp_q = 0 fin_q = 1k
.param trst = {12.6*tclk}
.param tramp = 100n
.include sdm_iq_bench.inc
.control
save v(dout_i) v(dout_q) v(xdut.xi.rst) v(xdut.xq.rst) i(vsup) v(xdut.xi.pc) v(xdut.xq.pc)
save v(xdut.xi.v1p) v(xdut.xi.v1n) v(xdut.xi.v2p) v(xdut.xi.v2n)
save v(xdut.xq.v1p) v(xdut.xq.v1n) v(xdut.xq.v2p) v(xdut.xq.v2n)
* release at 12.75 clocks, decision 255 read at 268.25 clocks
tran 10n 42.03125u 0
rusage all
* converting window: from clock 14 to the end
meas tran iavg avg i(vsup) from=2.1875u to=42.03125u
let idd_ua = -iavg*1e6
echo "idd_vdd_ua = $&idd_ua"
wrdata dc_i.txt v(dout_i) v(xdut.xi.rst)
wrdata dc_q.txt v(dout_q) v(xdut.xq.rst)
wrdata states_i.txt v(xdut.xi.v1p) v(xdut.xi.v1n) v(xdut.xi.v2p) v(xdut.xi.v2n)
wrdata states_q.txt v(xdut.xq.v1p) v(xdut.xq.v1n) v(xdut.xq.v2p) v(xdut.xq.v2n)
wrdata pc_i.txt v(xdut.xi.pc)
wrdata pc_q.txt v(xdut.xq.pc)
.endc
.end
