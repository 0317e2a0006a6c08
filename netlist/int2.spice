* int2: second integrator = ota2 + int2_caps (wrapper: connections only).
* sump (Cint2 to outp) is OTA2's inn, sumn its inp. The OTA's cmfb node stays local (net cmfb).
.subckt int2 vdd vss v1p v1n dacp dacn outp outn vcm vbn vbnc vbp vbpc rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db
xota vdd vss sumn sump outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b ota2
xcaps vdd vss v1p v1n dacp dacn sump sumn outp outn vcm rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db int2_caps
.ends int2
