* ota2: second-integrator OTA, ota1 scaled to a third of its current. Fully differential folded
* cascode, nfet_01v8_lvt input pair, switched-capacitor CMFB (caps and switches inside).
*   v(outp) - v(outn) = +A (v(inp) - v(inn)); in int2 inp = sumn, inn = sump.
*   cmfb is the CMFB control node, a port only so that an AC/DC bench can hold it.
* Currents from IBIAS = 10 uA: tail 10 uA (slew 5 uA a side), fold sources 12.3 uA each, output
* branches 7.3 uA each: 24.6 uA from vdd at tt (budget 30).
* Every device keeps ota1's current density, so the shared vbn/vbnc/vbp/vbpc serve both.
* Schematic results (benches ota2_dc, ota2_ac; tt / ss_cold / ss_hot / ff_cold):
*   gm (one input device)      102 / 115 / 90 / 117 uS       (target >= 50)
*   gain, least over +/-0.8 V  63.9 / 63.3 / 57.0 / 63.9 dB  (target 50 at every corner);
*     it falls at the +0.8 V end, where the high output (1.3 V) meets the PMOS cascode's edge
*   Phi2 loop (beta ~0.42): UGF 25 / 27 / 20 / 33 MHz, PM 95 / 107 / 100 / 93 deg (limit 45)
*   Phi1 loop (beta ~0.9):  UGF 93 / 106 / 77 / 116 MHz, PM 93 / 101 / 96 / 91 deg
*   supply current             24.6 / 23.8 / 24.5 / 24.6 uA
* Headroom at ss_cold, 1.7 V: tail node 0.28 V (Vdsat 0.08), fold node 1.50 V (Vsd 0.20, Vdsat 0.12),
* sink Vds 0.16 V: output range 0.25 .. 1.41 V against the needed 0.5 .. 1.3 V.
.subckt ota2 vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b
* tail: one bias unit (10 uA)
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* input pair, lvt: 5 uA each at 0.31 uA/square (as ota1): gm ~ 100 uS
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* fold sources: 5 fingers of 3.9 um (2.46 uA a finger) = 12.3 uA each
XMP3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=19.5 L=1 nf=5 ad=3.393 as=3.393 pd=25.14 ps=25.14
XMP4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=19.5 L=1 nf=5 ad=3.393 as=3.393 pd=25.14 ps=25.14
* PMOS cascodes: 7.3 uA at 0.30 uA/square (bias replica density)
XMP5 outn vbpc fn vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMP6 outp vbpc fp vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* NMOS cascodes: 7.3 uA, 1.2 uA/square
XMN7 outn vbnc sn vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN8 outp vbnc sp vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output sinks at the bias unit's density; gates on cmfb (~100 fF)
XMN9 sn cmfb vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMN10 sp cmfb vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* --- switched-capacitor CMFB (as ota1, half the caps: Cc = Cs = 1 Cu) ------------------------------
* Cs charged to (vcm - vbn) in p2, across Cc in p1: CM(out) - v(cmfb) = vcm - vbn in steady state.
* Correction ~ Cs/(Cs + Cc + Cgate/2) ~ 0.25 a cycle. Cc adds 25 fF to each output.
XCCP cmfb outp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=1 mult=1
XCCN cmfb outn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=1 mult=1
XCSP bp ap sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=1 mult=1
XCSN bn an sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=1 mult=1
* lvt TGs, L=0.5, W=0.5 (~50 kohm worst at ss_cold on 25 fF: tau ~1.3 ns)
* p2: refresh Cs to vcm and vbn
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
* cmfb-side p1 switches with half-size dummies (see ota1): Phi2 CM offset 31 -> 8.5 mV
XS4N bp p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS4P bp p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS8N bn p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS8P bn p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4N cmfb p1b cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P cmfb p1 cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8N cmfb p1b cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8P cmfb p1 cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota2
