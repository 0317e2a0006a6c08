# Verification notes

These notes say how the figures of the README and the datasheet are made and what they cost: where
each figure comes from, how the model is held against the transistors, and where CI's time goes.
The circuits and the model themselves are described in the design notes.

## Where a figure comes from

Every figure comes from one of four kinds of run, and the datasheet names the kind beside it:

- **model**: the real-number loop (model/sdm_model.sv) with its parameters from block decks run at
  the same corner, through signoff's netlist of that corner (sdm/blockruns.py);
- **extracted**: a transistor bench in which the drawn leaves (bias, ota1, int1_caps) are the
  netlists that Magic extracted from their layout, with capacitance only;
- **schematic**: the same bench with every cell's hand-written netlist (estimated wire loads);
- **RTL** or **routed logic**: the logic's Verilator and Icarus benches and its OpenROAD flow.

Signoff writes, for every run, a `cells.spice` in the run's folder with a comment line for each
cell saying whether Magic extracted it. The datasheet generator reads the source of each row from
those files (review F8), so a bench that holds both drawn and schematic cells is named as such.
Signoff's own table says "met on the schematic" for every row whose bench holds any schematic
cell; today that is every whole-modulator row, because int2, the comparator, the DACs and the
logic are not drawn yet.

Noise of this clocked circuit is never simulated in a transient (ngspice's devices are silent
there). The model's thermal noise is an estimate: kT/C computed from the capacitors and the OTAs'
input noise density from `.noise` runs (ota1_noise, ota2_noise).

## The model against the transistors

The spec's agreement row compares bitstream means only. Three 256-decision means are set by
int1 and the end state and cannot tell a right model from a wrong one (review F5), so the dc
bench also compares states:

- each of its three transient records saves the differential v1 and v2 that every decision is
  taken on (read 5 % of a clock before the p1 that holds them ends, sdm/record.py);
- the model runs on the same input from the same reset state, with its thermal noise estimate
  off because the transient has none, and writes its own states (model/model_tb.sv, `+trace`);
- sdm/trajectory.py finds the first decision where the two differ and the RMS difference of v1
  and v2 before it, in % of the transistor's RMS.

The project row `trajectory` holds the larger of v1's and v2's figures to 2 %, at every corner.
On the tt records of tests/cases/dc_records_tt.txt the model with its own parameters reads
0.28 to 0.59 %, while models with ε2 negated, ε2 = 0, c1 = 0.7, b2 10 % low or gr doubled read
6 to 55 % (tests/test_trajectory.py holds two of them against the row's limit). The index of the
first differing decision is printed (`traj_cycles`) but not bound: it is 42 to 100 with the right
model and 3 to 34 with the wrong ones at tt, too close to make a row.

The same records show whether the comparator decided on the v2 that the model decides on. The
project row `decision_sign` counts decisions of the opposite sign to the held v2 by more than
20 mV (four times the comparator's offset sigma); it must be 0.

The sine bench prints the model's SNDR on the record's own input samples beside the transistor
figure (`model_sndr_db`, noise off; `model_noise_sndr_db`, noise estimate on). A 1024-decision
record's SNDR moves by several dB with the tone's phase, so only this pairing says whether the
transistor loop is worse than its model. `make sine-long` runs a 4096-decision record at tt for
the same comparison outside CI.

## Run time

CI_RUN_TIME

### The whole-modulator transient

WHOLE_MOD

### Simulator options that were tried

Each option was run on a 40-clock deck of the whole modulator at tt (extracted int1, +0.25 FS,
release after 10.6 clocks), with ngspice's own counts (`.option acct`), against a reference run
at reltol = 1e-4. The first four columns are from the comparator clocked by p1 (before the fix in
the failure notes, entry 43); the default run then agreed with the reference for 20 decisions.

| setting | iterations | time points | rejected | v2 error against the reference, RMS / max | first decision that differs | decisions opposite to v2 beyond 20 mV |
|---|---|---|---|---|---|---|
| default (reltol 1e-3, trtol 7) | 30207 | 5380 | 989 | 0.88 / 1.41 mV | 20 | 1 |
| reltol 1e-4 (the reference) | 80568 | 18655 | 5085 | | | 2 |
| bypass = 1 | 30068 | 5364 | 982 | 0.23 / 0.52 mV | 20 | 1 |
| trtol 10 | 26149 | 4421 | 688 | 1.69 / 3.21 mV | 20 | 1 |
| trtol 15 | 21079 | 3395 | 281 | | 1 | 6 |
| trtol 20 | 20537 | 3149 | 262 | 1.13 / 2.48 mV | 4 | 9 |
| trtol 30 | 19847 | 2791 | 176 | | 2 | 20 |
| chgtol 3e-14 | 23982 | 3835 | 569 | 1.01 / 2.02 mV | 11 | 4 |
| chgtol 1e-13 | 21417 | 3028 | 432 | 1.24 / 2.91 mV | 10 | 7 |
| chgtol 1e-12 | 14424 | 1862 | 0 | 4.15 / 7.53 mV | 3 | 1 |
| trtol 20, chgtol 1e-13 | 18725 | 2395 | 237 | 1.65 / 2.84 mV | 2 | 9 |
| bypass, trtol 10, chgtol 3e-14 | 23283 | 3496 | 469 | | | rst glitched 8 times |
| method = gear | 44525 | 9164 | 2251 | | | |
| itl4 = 40 | 30207 | 5380 | 989 | | | |
| abstol 1e-9, vntol 1e-5 | 29651 | 5357 | 979 | | | |
| max step 20 ns | 29638 | 5212 | 988 | 2.94 / 4.80 mV | 20 | 1 |

Every option that saves time points also makes the comparator's SR latch or the logic's flops
fail outright: with trtol 15 the first decision after the release came out +1 on a v2 of
-307 mV, and with bypass, trtol 10 and chgtol 3e-14 together rst fell eight times in 40 clocks.
Those are simulation failures, not a circuit that differs, and no accuracy figure can rule them
out for the records that are not compared, so none of these options is used. Bypass alone keeps
the time points and saves 15 to 22 % of the time of each iteration; on the circuit with the
comparator clock pc it gave the same three bitstream means at tt over 256 decisions, but its
decisions left the default run's after 106 and 144 decisions, so it fails the rule that a
run-time change must keep the dc decisions, and it is not used either.

### The logic's share

LOGIC_SHARE

## Couplings onto the summing nodes

COUPLING
