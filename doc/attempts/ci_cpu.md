# Attempts: the whole CI within 200 CPU minutes

CI may get a machine with 2 cores and 120 minutes, so the whole `.ci/run` is
held to 200 CPU minutes (user plus system, `/usr/bin/time` around `bash
.ci/run` on a clean clone). The read runs and the ten core3 mismatch samples
are three quarters of it, and each of them is a full calibration and 20 verify
reads of the macro (or of core3 with the macro's periphery) in ngspice. The
item stays in signoff/pending as ci_cpu, unmet.

## Best figure

203 CPU minutes, CI run of 07c9877. The CI runs of 39b3a6a and b772d06, on the same circuits, took 249 and 246.
The CI run of 64f77da, which adds the model, the retention read, the logic bench
and the flow, took 242.6.

## Attempt 1: fewer devices and fewer cycles

The first whole run took 382 CPU minutes. The control was rewritten by hand
(614 to 164 transistors), the output latches too (368 to 112), the settle wait
was cut to two cycles, user words went into read_fast alone, and the largest
step was set to 2 ns. The CI run of 07c9877 took 203 CPU minutes, 152 of them
in the read runs and mismatch samples. A leaner word-line driver (334 to 208
transistors) was drawn and not taken, because its word line fell 0.5 ns later
(doc/failures.md).

## Attempt 2: a 4 ns largest step

On the same tree (1d6d345) the figures stayed within 0.34% of the 2 ns step,
but the read runs and mismatch samples took 11,568 s of ngspice analysis time
against 9,050 s, so the step was set back to 2 ns.

## Attempt 3: trtol 2 and two reset cycles

ngspice cuts trtol from 7 to 1 whenever an XSPICE device is present, and the
co-simulated logic is one. With `set xtrtol=2`, runs by hand on the same
circuit and the same machine state gave 25% fewer time points and 11 to 22%
less analysis time, with every figure within 1.1% (the table is in the README).
One reset cycle was also dropped. The CI run of 39b3a6a, which also carries the
precharge pfets of review finding RV-9, then took 249 CPU minutes, 185 of them
in the read runs and mismatch samples.

The increase does not come from the circuit. The read_fast deck of the tree
before the precharge change took 420 s of analysis when run at about 13:25 with
up to three other runs on the machine, and 472 s when run again at about 15:45
with nothing else running, for the same 51,946 iterations. The deck with the precharge change took 466 s alone and 540
s inside CI, where eight runs share the eight cores. So the machine was at
least 12% slower in the afternoon, and eight runs at once cost each about 16%
more than a run alone. The CPU of one tree on this machine therefore moves by
about a quarter with the machine's state, and the budget needs a real margin
beyond that.

## Attempt 4: a leaner word-line driver, lighter bench drivers, a capacitance-only core3

Each lever of the list below was built and run by hand with the read bench, the
present tree and the changed copy side by side on the machine, so that both
saw the same load.

A word-line driver of 208 transistors (each row a VPP NOR of its column and
block lines, each column line a wl_en-gated shifter and one inverter) kept the
fall of the present driver and met wordline_rise and wordline_unselected at
every corner. In read_fast at ss_1v62_0C it cut the analysis time 8.4% (576.7
against 629.8 s) with 10% more time points, but it raised power_fast by about
half (0.406 against 0.266 mW at ss, 0.474 against 0.326 mW at tt), because
every access swings a column line and a block line carrying four rows' VPP
gates. bl_diff at tt fell from 179 to 149 mV, since the word line rose 0.10 ns
later against a sense enable timed from wl_en. wordline_power_up failed
(0.336 V with VPP first at sf_1v62_85C, with every VPP-domain shifter floating
at VDD = 0), also with a hold device added in each row. It was not taken.

The bench's core inputs driven by an inverting bridge ahead of one kit inv_1,
instead of a buf_1, took the bench from 114 to 76 transistors, but read_fast
took 2.9% longer at ss_1v62_0C and 11% longer at tt_1v80_27C, with 4 to 7%
more time points and iterations, so it was not taken either.

core3 extracted for capacitance only has 109 nodes against 1,045, and one
core_mismatch sample took 42% less analysis time (324.8 against 558.2 s, the
factor time 29.7 against 168.7 s), with bl_diff within 0.7%. Over ten samples
that is about 39 CPU minutes. It drops the line's 450 Ohm of wire resistance,
which the whole-macro reads take from the same netlist, and core3_sense then
timed the latch 0.06 ns faster at tt_1v80_27C than with the resistance, so the
sense-time rows would be judged on an optimistic line. It was not taken.

Result: no change, and the model, its bench, the logic bench, the flow, the
retention read and the latch noise bench now add to the run. The whole run's
CPU is in the README.

## What is left

The CI run of 64f77da, with the model, its bench and its block simulations in
every read run, the retention read, the latch noise bench, the logic bench and
the flow, took 242.6 CPU minutes with the machine to itself, and the run of
4998d59 on the same circuits took 261.1. Three quarters of it are the 21
transistor read runs and mismatch samples, whose time is device load. The
levers that remain either change what is judged (a capacitance-only core3,
about 39 minutes) or need a new circuit that keeps the word line's power and
power-up rows (a leaner word-line driver, about 8% of a read run). Neither
alone reaches 200.

## Attempt 5: capacitance-only core3, and the solver's tolerances on the isolated latch

The revision with the isolated latch took core3's capacitance-only extraction,
with each line's wire resistance from its drawn length (59 and 62 Ohm), as the
review advised. It also added a failed code to every read run, a read run at
the fast range's last code, and a latch that regenerates in about 0.2 ns on its
own node, which needs finer time steps around every sense point.

One read_fast run at tt_1v80_27C with the machine nearly to itself took 772 s
of ngspice analysis for 16,746 time points and 68,969 iterations, against about
450 s and 12,500 time points for the landed latch. Two changes were run by hand
on that deck, side by side:

| Run, read_fast at tt_1v80_27C | Time points | Analysis | bl_diff_mv | access_ns | power_mw |
|---|---|---|---|---|---|
| trtol 2 (as run) | 16,746 | 772 s | 208.4 | 2.574 | 0.498 |
| trtol 3 | 14,106 | 665 s | 209.2 | 2.573 | 0.486 |
| trtol 2, Gear integration | 24,474 | 1,068 s | | | |

trtol 3 saved 14% of the time and moved the power figure by 2.3%, past the 2%
that set trtol 2, so it was not taken. Gear took 38% longer and was dropped
before its figures were read.

Result: in the CI run of 69ce87a the revised macro's read runs took 13.6 to
17.7 minutes of analysis each with eight runs sharing the machine, the core3
mismatch samples 8.8 to 11.5, 287.6 minutes in all, and the whole run 397.9 CPU
minutes (68 minutes on 8 cores), against 200. The item stays pending. The
levers left are fewer time points around the sense point (a latch that needs
no 10 ps steps, or a tolerance study run by run), fewer read runs (the
mismatch samples on a lighter periphery), or a faster start of ole, which
shortens every access.

The CI run of 8f7b89f, on the same circuits and benches on a less loaded
machine, took 221.6 CPU minutes (36 minutes on 8 cores): read runs 7.0 to 9.3
minutes of analysis each, mismatch samples 4.3 to 5.8, 149.2 in all. A run's
CPU therefore moves by nearly two times with the machine's load, and is over
200 at both.
