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

- each of its three records (I and Q of the pair's run, and the single channel's) saves the
  differential v1 and v2 that every decision is taken on (read 5 % of a clock before the p1
  that holds them ends, sdm/record.py);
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

The row was missed at ff_cold (2.88 %) and ss_cold (2.68 %) in the CI run of cbc35af (tt
1.65 %, ss_hot 1.16 %), with int1 taking 0.04 to 0.25 mV a cycle more or less than the model's
b1 x (failure notes, entry 48). At the charge tolerance that the pair needed (entry 50) and
with nothing else changed it reads 0.63 % at tt, 0.35 % at ss_cold, 0.28 % at ss_hot and 1.63 %
at ff_cold (dc at each corner, working tree of the I/Q pair; the README gives the CI run's
figures), so that error was the integration's. The wrong models of the tests read 16 % and
more at their worst input.

The same records show whether the comparator decided on the v2 that the model decides on. The
project row `decision_sign` counts decisions of the opposite sign to the v2 they were taken on
by more than the comparator's resolution at the same corner; it must be 0. That v2 is read just
before pc rises, not with the held states, because v2 in Φ1 differs from v2 in the gap by up
to 0.4 mV (about 0.08 % of v2 and −0.12 mV at tt), several times the resolution. The resolution is the comp
bench's `resolution_mv`, which the dc bench takes from its own run of that deck among the block
decks (`margin_mv`). The comp bench drives the comparator from int2 itself, so OTA2's output
impedance, its CMFB and int1's Cg branch take the comparator's kickback as in the loop. Its
bisections find the held v2 at which y flips after a decision of each sign, and the larger of
the two magnitudes is the resolution. It reads dout, so it also counts
a register that loses a decision: at ff_cold it counted two, each a decision that the DACs took
right and dout's flop lost across one long time step, until the logic's cells had junctions
(failure notes, entry 47). The loop equations' one-step residual tells the two apart: a
comparator error leaves it small, a lost register value makes it 2 b1 and 2 b2.

The sine bench prints the model's SNDR on the record's own input samples beside the transistor
figure (`model_sndr_db`, noise off; `model_noise_sndr_db`, noise estimate on). A 1024-decision
record's SNDR moves by several dB with the tone's phase, so only this pairing says whether the
transistor loop is worse than its model. `make sine-long` runs a 4096-decision record at tt for
the same comparison outside CI. Its run on the circuit of commit bb863a0 (before the logic's junction
estimate; build/signoff/long.sim.sine_long, 3 hours): the transistors read 46.37 dB over 4096
decisions, the model on the same input samples from the same reset state 44.11 dB (44.84 dB
with its noise estimate on), and no decision lay against the held v2 beyond 20 mV. The two loops
part after 12 decisions, as in the 1024-decision record, so the pair are two realisations of the
same loop; over 4096 decisions the transistor loop is not worse than its model, and the model
that carries the SNDR rows reads 2.3 dB lower on this record (failure notes, entry 43).

## The comparator clock and the logic's netlist

The phases bench runs at every corner of signoff/sdm.toml, and two project rows hold pc's rise
inside the gap before Φ1: `pc_lead` (pc up at least 1 ns before p1) and `pc_lag` (pc up at least
0.3 ns after p2d falls). The crossings table carries the same two rows, and the README's results
table gives their figures at the four corners from the CI run that it names. The bench takes 38
to 44 s of wall time a corner (one thread, two runs at once on this host, commit dd5bdc3).

`tests/test_logic_netlist.py` compares netlist/logic.spice with logic/sdm_logic.sv instance by
instance: the same names, the same cell, and every pin on the same net, with the netlist's
positional pins named from the kit's SPICE and its power pins on vdd and vss. The two flops of
the RTL are matched to the netlist's dfrtp instances by the register they drive. Mutated copies
of either file (a moved net, swapped pins, a missing instance, another cell, a flop on another
clock) are reported, and a line that the comparison can't read fails it.

The planted fault `pc_early` moves the comparator clock's gate from lc to the delay line's tap
l5, which every RTL bench would pass. On a patched copy at commit e3b6859 pc then leads p1 by
0.61 ns at ff_cold and 0.80 ns at tt (phases bench), so `pc_lead` fails.

## The decimator pair

The decimators are checked against the filter's definition, not against a second model of
their registers:

- `cic_tb` (Verilator) drives the RTL from two copies of the loop model with ideal parameters,
  one a channel, whose decisions move 83 ns after clk's rise as dout does. Its records are a
  −2.5 dBFS tone on both channels (65536 decisions), DC at +0.5 and −0.37 FS (4096), an
  overload of a 1.4 FS tone on I and −1.2 FS on Q (4096), and 16 directed runs of the bench's
  own bits. At every clk rise it checks both words against the direct convolution of the
  decisions integrated so far with h = 1 3 6 10 12 12 10 6 3 1, valid against the counter's
  schedule, and every integrator against its running sum modulo 2⁸. It fails on too few words
  checked or on no full-scale word of either sign in either channel.
- `cic_reset` (Icarus, the kit's models of the clock gate and inverter) holds the clock low,
  then high, from time 0 under reset, releases rst_n with the clock held, runs, asserts rst_n
  while the words move and releases it again. It counts every unknown output and every wrong
  value (words 0 and valid low under reset, valid on its schedule after a release).
- `cic_flow` replays the routed netlist in Icarus on `cic_tb`'s own trace (79280 clocks, the
  inputs applied at the same times) and compares valid and both words 1 ns before every clk
  rise (row `cic_gate_words`). The replay also writes the activity of 4096 clocks of the tone
  record, from which OpenSTA gives the pair's power at tt (row `cic_power`).

The planted fault `cic_short_integrator` makes the first integrator 7 bits, the hard case of
design review P1. Its run in the CI run of e96077a fails the register check from decision 131
of the DC record. Its words are wrong in the DC record and in 8 of the 16 directed runs:
at each of the four starting phases exactly one of the two runs (from reset, or after one
opposite bit) reaches a word through a tap of odd weight. The tone record's first integrator
stays within ±63 and shows nothing.

The words' SNDR is taken on the tone record with the droop divided out of the words' spectrum
(`sdm/cic.py`, bins and window as for the bitstream). On the ideal loop the words keep all but
0.09 to 0.12 dB of the bitstream's SNDR, against the plan's 0.05 dB; `tests/test_cic.py` gives
46.44 dB for the bitstream of `sdm/loop.py` and 46.34 dB for its words.

Costs: `cic_tb` builds in about 10 s and runs in 0.2 s; `cic_reset` takes about 1 s; `cic_flow`
takes about 2 minutes of wall time and 3 CPU minutes, two of them in the flow.

## Run time

Every figure below is from a clean clone with an empty HOME on this 8-core machine, timed by
`/usr/bin/time -v bash .ci/run` (wall time, and user plus system CPU time of every process), and
from the run folders' file times (wall minutes a bench run).

| CI run | wall minutes | CPU minutes | longest bench |
|---|---|---|---|
| commit dc6c46e (before this work) | 99 | 559 | sine, 65 minutes, started 26 minutes in |
| commit 391586d | 82 | 467 | sine, 53 minutes, started 23 minutes in |
| commit bb863a0 (cheaper block decks, shorter reset, rows reordered, pc clock; the 4096-decision sine record ran beside it) | 56.0 | 342 | sine, 51.9 minutes, started at once |
| commit cbc35af (the logic's cells with their junction estimate; about 20 CPU minutes of other simulations beside it in its first 25 minutes) | 68.2 | 383 | sine, 63.9 minutes, started at once |
| commit 85fe9a9 (the I/Q pair in dc, chgtol 1e-15, command benches one run at a time) | 41.4 | 214.7 | sine, 37.9 minutes with its block decks after the record (ended 36.5 minutes in); dc at ff_cold 37.2 |
| commit 41beb92 (the sine bench's block decks before its record; a more loaded host) | 50.9 | 273.6 | dc at ff_cold, 47.1 minutes; the sine record ran from 1.5 to 46.0 minutes |
| commit e96077a (the decimator pair) | 57.4 | 291.4 | dc at ff_cold, ended 51.1 minutes in; the sine record ended at 50.6 |
| commit 45fe38f (the logic's cells extracted, the comparator's deck on int2's outputs, the phases bench in the sign-off) | 44.8 | 236.5 | the sine record, ended 32.6 minutes in; dc ended at 25.7 to 30.4; the planted faults 12.1 minutes after the last bench |
| commit f031bc0 (the drawn top int1 held to DRC and LVS, the bias cell inside the int1 wrapper) | 41.2 | 230.9 | the sine record, ended 29.9 minutes in; dc ended at 26.5 to 29.8; the planted faults 11.2 minutes after the last bench |
| commit 4f37549 (documents only after f031bc0; ngspice counts a clock within 0.3 % of f031bc0's, about 1.6 times the CPU a clock on this host) | 67.0 | 368.9 | dc at ff_cold, ended 51.5 minutes in; the sine record ended at 49.5; the planted faults 14.5 minutes after the last bench |

Wall minutes a run in the CI run of 41beb92, from the run folders (several runs at once on
8 cores; each command bench runs its simulations one after another):

| bench | runs | minutes a run | started, minutes in | ended, minutes in |
|---|---|---|---|---|
| sine (block decks, then the record) | 1 | 46.1 | 0 | 46.1 (the record 1.5 to 46.0) |
| dc (the pair, one channel, block decks) | 4 | 39.5 to 47.1 | 0 | 39.5, 44.8, 46.1, 47.1 (ss_hot, ss_cold, tt, ff_cold) |
| model | 4 | 1.5 to 1.6 | 0 | 3.3 |
| gres | 24 | 0.3 | 1.8 | 4.8 |
| ota1_dc, ota1_ac, ota1_settle, ota2_ac | 16 | 0.0 to 0.4 | 4.5 | 5.6 |
| startup | 4 | 3.5 to 4.0 | 5.3 | 12.9 |
| comp | 20 | 0.2 | 9.2 | 10.9 |
| logic_tb, logic_reset | 2 | 0.2, under 0.1 | 10.9 | 11.1 |
| flow | 1 | 2.3 | 10.9 | 13.2 |
| iq | 1 | 4.2 | 11.1 | 15.3 |

signoff/int1.toml took under a minute before it, and the planted faults 3.2 minutes after the
last dc run.

The sine record and the dc bench now cost about the same at each corner: 1092 clocks of one
channel against 269 clocks of the pair (nearly three channels) and 269 of one channel, each
bench with its block decks. With signoff counting a command bench as one core, the dc bench runs
its pair, its single channel and its block decks one after another, and at tt and ff_cold its
last block decks ended up to 1.1 minutes after the sine record. Everything else ends within the
first 16 minutes. The target of 30 minutes and 200 CPU minutes is missed and stays in
`signoff/pending` with these figures: no simulator option that keeps the decisions comes near
half the cost (below), the charge tolerance that keeps them right costs 2.9 times the time
points a clock, and nothing may be cut.

### The whole-modulator transient

ngspice's own counts (`.option acct`, printed by every dc and sine deck through `rusage all`;
the dc and sine benches print them a clock as `iterations_per_clock`, `timepoints_per_clock`
and `cpu_s_per_clock`), the whole modulator with bias, ota1 and int1_caps extracted:

| run | corner | Newton iterations a clock | time points a clock | CPU seconds a clock |
|---|---|---|---|---|
| sine, CI of bb863a0 | tt | 712 | 131 | 2.85 (machine full) |
| sine, CI of cbc35af | tt | 720 | 133 | 3.51 (machine full, and the runs beside it) |
| dc, CI of bb863a0 | tt / ff_cold | 698 / 1448 | 131 / 154 | 8.4 / 11.0 (nice 5, machine full) |
| dc, CI of cbc35af | tt / ff_cold | 715 / 1185 | 134 / 157 | 9.7 / 11.6 (nice 5, machine full) |
| dc at ff_cold alone on the machine (signoff sim, working tree of cbc35af) | ff_cold | 1185 | 157 | 4.5 (three records and the block decks at once) |
| demo (make demo, three 128-decision records at once) | tt | 714 | 134 | 3.09 (three records and the block decks at once, the machine otherwise idle) |
| sine, CI of 85fe9a9 (chgtol 1e-15, failure notes, entry 50) | tt | 1607 | 383 | 2.01 (machine full) |
| dc, one channel, CI of 85fe9a9 | tt / ss_cold / ss_hot / ff_cold | 1615 / 1588 / 1377 / 1707 | 387 / 373 / 327 / 393 | 2.18 / 2.13 / 1.84 / 2.36 (machine full) |
| dc, the I/Q pair, CI of 85fe9a9 | tt / ss_cold / ss_hot / ff_cold | 1627 / 1605 / 1425 / 1733 | 388 / 374 / 340 / 397 | 5.17 / 4.89 / 4.43 / 5.60 (machine full) |
| dc, the I/Q pair before the charge tolerance (signoff sim, working tree) | tt | 746 | 138 | 2.29 (two other simulations beside it) |
| sine, CI of 45fe38f (the logic's cells extracted by Magic) | tt | 1330 | 324 | 1.60 (machine full) |
| dc, one channel, CI of 45fe38f | tt / ss_cold / ss_hot / ff_cold | 1332 / 1277 / 1176 / 1437 | 327 / 308 / 286 / 340 | 1.75 / 1.62 / 1.31 / 1.75 (machine full) |
| dc, the I/Q pair, CI of 45fe38f | tt / ss_cold / ss_hot / ff_cold | 1332 / 1326 / 1163 / 1467 | 324 / 316 / 280 / 346 | 4.08 / 3.88 / 3.51 / 4.07 (machine full) |

With the charge tolerance of 1e-15 C (entry 50) a clock takes about 2.2 times the iterations
and 2.9 times the time points at tt, but the cold corners no longer cost much more than tt. The
pair takes about as many iterations and time points a clock as one channel, since both
channels' edges fall together, but each iteration costs about 2.5 times as much: ngspice's
device load per iteration is 2.36 ms for the pair against 0.91 ms for one channel, for twice the
devices (entry 51). The iterations and time points a clock do not depend on the machine's load; the CPU seconds do,
strongly (the same deck reads 2.4 to 3 times as many seconds a clock with 8 simulations beside
it as alone). The plan's budget of 1.2 s of CPU a clock at tt is missed: at about 700 Newton
iterations and 130 time points a clock, a clock costs about 3 s of CPU on this machine with only the demo's runs on it.
The logic's kit cells with their junction estimate (failure notes, entry 47) cut ff_cold's
iterations a clock by about a fifth and left tt's nearly as they were.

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

### The charge tolerance

The study above shows the flops failing as chgtol grows. The same holds at the default: ngspice's
1e-14 C lies above the charge of the logic's storage nodes (1 to 2 fF at 1.8 V), so their
truncation error never limits the step, and in the first run of the I/Q pair dout's flop kept
its old value across two 389 ps steps at g2's rise (failure notes, entry 50). The
whole-modulator benches (dc, sine, startup, crosstalk) therefore run at chgtol = 1e-15, set
once in `benches/bench_sources.inc`. On the window of that failure (the pair at tt, 219 clocks):

| setting | iterations a clock | time points a clock | CPU seconds a clock | decision 204 of Q |
|---|---|---|---|---|
| default (chgtol 1e-14) | 746 | 138 | 2.46 | lost by dout's flop |
| chgtol 1e-15 (used) | 1625 | 387 | 4.52 | right |
| reltol 1e-4 | 2075 | 491 | 6.14 | right |

Both reruns keep the I channel's 206 decisions and Q's first 186, and both also take decision
187 of Q, which the default run decided against a v2 of +5.5 mV, the other way. The block decks
keep the default tolerance; they were not rerun at the lower one.

### The logic's share

The logic is 226 of the transient's 508 MOSFETs (the kit's hd cells, one device a finger), and
every Newton iteration evaluates all of them. On the same 40-clock deck (old comparator clock)
the whole modulator took 30207 iterations; the logic alone with 80 fF loads took 33048, and the
analog blocks alone, driven by ideal phase pulses for this measurement only, 23682 at 2.4 times
less time per iteration. Nearly all time points fall within 8 ns of a clock edge, where the
delay line, the gates and the switches all move. Measured changes of the generator:

| change (measurement) | iterations | time points | note |
|---|---|---|---|
| none | 30207 | 5380 | |
| inv_2 drivers instead of inv_4 | 28051 | 4963 | 32 devices fewer; inv_2 was the first cut's driver and was dropped for its complement skew (failure notes) |
| 1 ns clock edges from the bench | 28990 | 5135 | the bench's source, not the IP |
| 3 fF of wire on each inner net | 34227 | 6630 | slower edges cost more points |
| three delay cells fewer (logic alone) | 28330 of 33048 | 5972 of 6578 | misses the 1.5 ns gap at ff_cold |
| no flops (logic alone) | 30704 of 33048 | 6558 of 6578 | not a circuit |
| comparator clock pc added | 29354 | 5427 | the design now |

No generator built from the kit's cells with the gaps that the switches need comes near half the
cost, so the generator keeps its structure; pc added two cells.

The couplings that the extraction adds onto int1's summing nodes are in the design notes, with
the drawn core.
