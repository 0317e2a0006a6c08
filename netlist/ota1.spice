* ota1: first-integrator OTA. Fully differential folded cascode, nfet_01v8_lvt input pair,
* switched-capacitor CMFB (caps and switches inside, clocked by p1/p1b/p2/p2b).
*   v(outp) - v(outn) = +A (v(inp) - v(inn)); in int1 inp = sumn, inn = sump.
*   cmfb is the CMFB control node (gates of the output sinks), a port only so that an AC/DC bench
*   can hold it; in the modulator it connects to nothing outside.
* Currents from IBIAS = 10 uA (bias cell): tail 30 uA (slew 15 uA a side), fold sources 29.5 uA
* each, output branches 14.5 uA each: 59 uA from vdd at tt (budget 60).
* Schematic results (benches ota1_dc, ota1_ac; tt / ss_cold / ss_hot / ff_cold):
*   gm (one input device)     320 / 362 / 286 / 363 uS      (target >= 150)
*   gain, least over +/-0.5 V  69.0 / 68.9 / 67.8 / 67.9 dB  (target 56, limit 50)
*   Phi2 loop: UGF 109 / 156 / 100 / 132 MHz, PM 103 / 116 / 112 / 97 deg (target 70, limit 60)
*   (phase lead from the Cs1 switch resistance keeps PM above 90 deg)
*   supply current             58.9 / 57.3 / 58.8 / 59.0 uA
*
* Headroom stack at ss_cold, 1.7 V, -40 C (input CM = vcm = 0.9 V; from the operating point):
*   tail node  = 0.90 - Vgs(M1) 0.62  = 0.28 V   >= Vdsat(MT) 0.08 V   (margin 0.20 V)
*   fold node  = 1.70 - Vsd(MP3) 0.20 = 1.50 V;  Vdsat(MP3) 0.12 V     (margin 0.08 V)
*   M1 Vds     = 1.50 - 0.28          = 1.22 V   >> Vdsat(M1) 0.05 V (weak inversion)
*   sink Vds   = 0.17 V               >= Vdsat(MN9) 0.08 V
*   output range (both cascodes saturated): 0.17 + 0.08 = 0.25 V .. 1.50 - 0.09 = 1.41 V;
*   needed 0.65 .. 1.15 V (+/-0.5 V differential about 0.9 V).
* A pfet input pair would need Vsg ~ 1.0 V + tail Vsd 0.2 V above 0.9 V = 2.1 V: hence nfet lvt.
.subckt ota1 vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b
* tail: 3 bias units (unit W=8/L=1 at 10 uA, 4.2 um fingers) = 30 uA; L=1 for ro and matching
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 W=25 L=1 nf=6 ad=3.625 as=4.8333 pd=26.74 ps=35.6533
* input pair, lvt: 15 uA each at 0.31 uA/square, weak inversion: gm/Id ~ 21 (gm 320 uS at tt);
* gate area 12 um2 keeps the summing-node load ~ 60 fF (beta 0.84 -> 0.82). Drawn as 8 fingers of
* 3 um each, interdigitated ABBAABBA by finger pairs: 3 um fingers put the two gate bars 4 um apart,
* on the summing-node pins (y 20 and 24 of the floorplan).
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
* fold current sources: 12 fingers of 3.9 um, the bias replica's finger (MPB, 4 um: 2.5 uA a finger)
* -> 29.5 uA each; L=1 for output resistance under the cascode
XMP3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=46.8 L=1 nf=12 ad=6.786 as=7.917 pd=50.28 ps=58.66
XMP4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=46.8 L=1 nf=12 ad=6.786 as=7.917 pd=50.28 ps=58.66
* PMOS cascodes: 14.5 uA at 0.30 uA/square, the density of the bias replica MPBC, so the fold node
* sits where the replica's xb sits (Vsd(MP3) 0.20-0.29 V over corners)
XMP5 outn vbpc fn vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMP6 outp vbpc fp vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* NMOS cascodes: 14.5 uA, 1.2 uA/square
XMN7 outn vbnc sn vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMN8 outp vbnc sp vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* output sinks at the bias unit's density (1.25 uA/square): cmfb settles near vbn (0.67 V at tt);
* gate area 24 um2 (~200 fF on cmfb) sets the CMFB divider with Cc
XMN9 sn cmfb vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMN10 sp cmfb vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* --- switched-capacitor CMFB -------------------------------------------------------------------
* Cc = 2 Cu from each output to cmfb senses the output CM continuously (divider ~1/3 with the sink
* gates). Cs = 2 Cu per side is charged to (vcm - vbn) in p2 and put across Cc in p1, so in steady
* state CM(out) - v(cmfb) = vcm - vbn, i.e. CM(out) = vcm when the sinks need v(cmfb) = vbn.
* Correction ~ Cs/(Cs + Cc + Cgate/2) ~ 0.2 a cycle: settled CM within 50 mV of vcm 6-8 cycles
* after the start of a 1 us supply ramp at all four corners (start-up probe, int1 + int2 + logic).
* Cc adds 50 fF to each output (OTA1's Phi2 load ~ 0.47 pF).
XCCP cmfb outp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=2 mult=2
XCCN cmfb outn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=2 mult=2
XCSP bp ap sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=2 mult=2
XCSN bn an sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=2 mult=2
* lvt TGs, L=0.5 (nodes at 0.6-1.2 V). Near-minimum width 0.5 um: about twice the ron bench's
* 1/1 um TG (24.7 kohm worst at ss_cold), ~50 kohm on 50 fF: tau ~2.5 ns in a 70 ns phase.
* p2: refresh Cs to vcm (output side) and vbn (cmfb side)
XS1N ap p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P ap p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N bp p2 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P bp p2b vbn vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5N an p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5P an p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6N bn p2 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6P bn p2b vbn vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* p1: Cs across output and cmfb
XS3N ap p1 outp vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P ap p1b outp vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7N an p1 outn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7P an p1b outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cmfb-side p1 switches: W=0.84 with half-size dummies (drain = source = cmfb, opposite clocks)
* that take back the channel charge dumped on cmfb when p1 opens. Without them ~1.5 fC a cycle
* raised the Phi2 output CM by 15 mV (ota1) and 31 mV (ota2); with them 5 and 8.5 mV.
XS4N bp p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS4P bp p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS8N bn p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS8P bn p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4N cmfb p1b cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P cmfb p1 cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8N cmfb p1b cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8P cmfb p1 cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota1
