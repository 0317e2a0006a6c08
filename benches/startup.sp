startup: clock cycles from the start of a 1 us supply ramp until both OTA output common modes stay
* within 50 mV of vcm (finding R6). vdd, the references, vcm, the input common mode and ibias ramp
* together from 0; the clock runs from the start; rst_n is released at cycle 40. The post script
* (sdm/benchpost.py startup) finds the last phase end at which either common mode lies outside
* vcm +/- 50 mV.
.param tclk = {1/6.4e6}
.param xdc = 0
.param xamp = 0 fin = 1k
.param trst = {40*tclk}
.param tramp = 1u
.include sdm_bench.inc
.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 10n 15u 0
let cm1 = (v(xdut.v1p)+v(xdut.v1n))/2
let cm2 = (v(xdut.v2p)+v(xdut.v2n))/2
wrdata startup.txt cm1 cm2
.endc
.end
