* sdm: top of bafresonator_sdm. Second-order single-bit fully differential SC delta-sigma modulator,
* double-delay resonator loop (architecture, section 1):
*   v1[n+1] = v1 + b1 (x - y) - gr v2      int1: ota1 + int1_caps, b1 = 12/78, gr = Cg/Cint1 = 1/78
*   v2[n+1] = (1 - eps2) v2 + c1 v1 - b2 y int2: ota2 + int2_caps, c1 = 13/13, b2 = 4/13, eps2 = 1/13
*   y = sign(v2)                           comp: StrongARM + SR latch on pc; dout = y on p2 rise (logic)
* This file only connects blocks; sizes and their reasons are in each block's file.
* Ports: vdd vss | clk (6.4 MHz, from an hd buffer) | rst_n (active low) | xp xn (input, CM = vcm,
* +/-0.5 V a side at full scale) | vrefp vrefn (1.4 V / 0.4 V) | vcm (0.9 V) | ibias (10 uA into the pin)
* | dout (registered bitstream) | y (comparator decision, for benches)
.subckt sdm vdd vss clk rst_n xp xn vrefp vrefn vcm ibias dout y
xlogic vdd vss clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb y dout pc logic
xint1 vdd vss ibias xp xn dac1p dac1n v2p v2n v1p v1n vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int1
xint2 vdd vss v1p v1n dac2p dac2n v2p v2n vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int2
xcomp vdd vss v2p v2n pc rstb y yb comp
* one reference multiplexer per integrator, so that neither loads the other's reference charge
xdac1 vdd vss y yb vrefp vrefn dac1p dac1n dac
xdac2 vdd vss y yb vrefp vrefn dac2p dac2n dac
* est. wire loads: phase and decision nets run the length of the int1 array (~150 um of met1/met2,
* ~0.1 fF/um), the integrator outputs cross to the next stage (~60 um) and pc is a short run to
* the comparator (~50 um)
cwp1 p1 vss 15f $ est. wire load
cwp1b p1b vss 15f $ est. wire load
cwp1d p1d vss 15f $ est. wire load
cwp1db p1db vss 15f $ est. wire load
cwp2 p2 vss 15f $ est. wire load
cwp2b p2b vss 15f $ est. wire load
cwp2d p2d vss 15f $ est. wire load
cwp2db p2db vss 15f $ est. wire load
cwy y vss 10f $ est. wire load
cwyb yb vss 10f $ est. wire load
cwpc pc vss 5f $ est. wire load
cwv1p v1p vss 6f $ est. wire load
cwv1n v1n vss 6f $ est. wire load
cwv2p v2p vss 6f $ est. wire load
cwv2n v2n vss 6f $ est. wire load
.ends sdm
