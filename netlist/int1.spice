* int1: first integrator = bias + ota1 + int1_caps (wrapper: connections only), as drawn.
* OTA polarity v(outp)-v(outn) = +A (v(inp)-v(inn)): the summing node sump, whose Cint1 goes to
* outp, is the OTA's inn; sumn is its inp. The OTA's cmfb node stays local (net cmfb). The bias
* cell's outputs vbn, vbnc, vbp and vbpc are ports for int2's OTA.
.subckt int1 vdd vss ibias xp xn dacp dacn v2p v2n outp outn vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db
xbias vdd vss ibias vbn vbnc vbp vbpc bias
xota vdd vss sumn sump outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b ota1
xcaps vdd vss xp xn dacp dacn v2p v2n sump sumn outp outn vcm rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int1_caps
.ends int1
