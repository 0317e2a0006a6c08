# Design failures

Each design failure met while building bafresonator_sdm: what was seen, the cause, the fix, and
the run that shows it. Runs are `signoff sim` runs of the schematic at the corner named.

## Bias and OTAs

1. **vbn left floating.** The first OTA1 operating point had vbn at 0.90 V, the tail cut off and
   the outputs at 3 mV. Cause: `ibias` and `vbn` were two port names with nothing joining them in
   the bias cell. Fix: a kit metal-1 jumper (res_generic_m1) joins them and the diode sits on vbn.
   Run: OTA1 operating-point probe at tt (first run).
2. **Finger width moved the PMOS current.** Fold sources drawn with 5.8 um fingers against the
   replica's 4 um ran 13 % low (OTA1 52.3 uA instead of about 60). Cause: the pfet threshold
   depends on finger width. Fix: the fold sources keep the replica's finger width (3.9 um x 12).
3. **No headroom margin in the first bias cut.** Fold-source Vsd 0.14 V and sink Vds 0.12 V at tt.
   Cause: cascode-bias diodes too short (vbpc L = 1.2, vbnc L = 2). Fix: both diodes L = 3.
4. **Tail current short.** 28.8 uA instead of 30. Cause: the tail's Vds (0.34 V) is far from its
   diode's (0.67 V). Fix: tail W 24 -> 25 um.
5. **CMFB charge injection.** The p1 switches on the cmfb side dumped about 1.5 fC a cycle; the
   output CM sat 19 / 37 mV above vcm in Phi2 (OTA1 / OTA2). Fix: half-size dummy switches beside
   them: 5 / 8.5 mV. Run: CMFB probe at tt.
6. **OTA2 gain low at ss_hot.** 55.8 dB at +0.8 V. Cause: the vbpc diode's overdrive rises when
   hot, leaving the PMOS cascode in triode at a 1.3 V output. Fix: diode W 1 -> 1.5 um (57.0 dB);
   W = 2 would leave only 0.18 V at ss_cold. Run: ota2_dc at ss_hot.

## Benches

7. **Parameters inside .control.** `{vcm}`, `{expr}` and `.param` names are not vectors in an
   ngspice control block ("vector tclk is not available", "unknown parameter on .tran"): the
   first dc run simulated nothing. Fix: literal times in the control blocks (dc, sine, startup).
8. **The bench's clock buffer was missing in the dc command bench.** signoff's cell netlist for a
   command bench holds only the kit cells that the listed blocks use; the bench's
   sky130_fd_sc_hd__buf_2 was unknown. Fix: sdm/dcbench.py adds any kit cell the deck uses from
   the kit's SPICE.
