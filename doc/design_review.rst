Second review of the plan
=========================

Cases found by reading the plan and the specification, without simulation. Each case that held
for the plan is entered here, briefly, with what this project did about it.

Case 1: the SNDR tones put the third harmonic out of band
----------------------------------------------------------

Both tones of the plan (bin 701 of 65536 for the model, bin 11 of 1024 for the transistor sine
record, about 68.5 kHz) put the third harmonic at about 206 kHz, just above the 200 kHz band, so
neither SNDR row could see the odd distortion that a fully differential circuit makes (slewing,
OTA compression, switch resistance). The case held.

Done: the transistor sine bench (``benches/sine.sp``) uses bin 5 of 1024 (31.25 kHz): its 3rd
and 5th harmonics (93.75 and 156.25 kHz) are in band and counted. The error budget
(``budget/budget.py``) uses bin 331 of 65536 (32.3 kHz). The model bench is not built yet; its
description in ``signoff/pending`` carries the rule that its tone is bin 331 of 65536.

Case 2: nothing checks the non-overlap of the routed clock generator
--------------------------------------------------------------------

The gaps come from delay cells in ``logic``, which will also go through the stock OpenROAD flow;
the flow may remove, resize or add buffers on the phase paths, and setup or hold slack does not
measure the gap between two output phases. The modulator benches simulate the hand-written
netlist, so a routed generator with overlapping phases would pass every row. The case held.

Done so far: the hand-written generator is checked by the design bench ``benches/phases.sp`` at
every corner (gaps at least 1.5 ns at ff_cold). Not built yet: the logic's RTL and flow. Its
entry in ``signoff/pending`` carries the rule: the generator's gates and delay cells are marked
as not to be touched in the flow, and the routed netlist, with wire and switch loads, is
simulated at ff_cold and fails when any gap is under 1.5 ns.
