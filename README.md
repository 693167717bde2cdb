# ormsense

ormsense is a 128-bit 1T1C embedded DRAM macro on sky130A for the scratchpad of an
inference accelerator. It has 16 word lines by 8 folded bit-line pairs, so a row
is one 8-bit word, and two pin-selected read speeds (50 MHz fast, 25 MHz slow).
Each cell is a 5 V nfet_g5v0d10v5 access device on a cap_mim_m3_1 storage
capacitor, and the word lines are driven to a separate VPP of 3.3 to 3.6 V.

The design is built around crosstalk read faults. A latch that fires while its
neighbours swing the other way can be flipped near its metastable point, and since
the read is destructive and writes back at once, a wrong read is a permanent
error. We therefore do not fix the sense timing. Sense enable comes from a
current-starved delay line with a 4-bit trim, and at start-up a calibration
search writes a pattern set in which every three adjacent pairs see all eight
data states, then steps the trim up from `start_code` until every row reads
back correctly, and adds one guard step. The chosen timing covers the worst
neighbour pattern of this die, whichever bit-lines are physical neighbours.

## Block diagram

```
                      +--------------+ core_en, core_we, core_addr, core_din, trim, fast
 en, we, addr, din -->| calibration  |----------------------+
 clk, rst_n, mode --->| logic (SV)   |<----------+ q[7:0]   |
 start_code --------->| + input mux  |           |          v
 ready, cal_code <----+--------------+   +-------+--------------------------------------+
 cal_fail                                | control: input latches, pre,                 |
                                         |   wl_en, dwl, wde, sae, sae_b, output enable |
                                VPP ---> | word-line drivers x16 + 2 dummy -> wl (VPP)  |
                                         | cell array 16 x 8 pairs, folded, ref. cells  |
                              VHALF ---> | precharge, equalize, write driver x8         |
                                         | sense amplifiers x8 <-- sae, sae_b           |
                                         | delay line (fast, slow, trim[3:0]) -> sae    |
 dout[7:0] <-----------------------------| output latches and pin buffers -> q, dout   |
                                         +----------------------------------------------+
```

The calibration logic only muxes the core's inputs and reads `q` through the
same output latches that drive `dout`, so the read path from `clk` to `dout` is
transistors from end to end. The datasheet (doc/datasheet.md) gives the pins,
the access cycle and the calibration in full.

## Results

The figures below were printed by the CI run of commit 64f77da (`.ci/run` on a
clean clone, both sign-off configurations). The macro's figures come from the
schematic with the drawn core3's extracted loads: every read run takes the
middle pair's Cc, Cd, line capacitance and wire resistance from the extracted
core3 that signoff hands it, and the ten mismatch samples simulate the extracted
core3 itself. core3's own rows are extracted. Each read run first runs the
model's block simulations and its search from code 0 at its corner, and starts
its own search three codes below the model's choice (model code and start
below).

| Read bench, corner | read_errors | user_errors | bl_diff_mv | access_ns | power_mw | model code | start | cal_code | failed_codes |
|---|---|---|---|---|---|---|---|---|---|
| read_fast, tt_1v80_27C | 0 | 0 | 179 | 2.02 | 0.328 | 1 | 0 | 1 | 0 |
| read_fast, ss_1v62_0C | 0 | 0 | 194 | 2.85 | 0.266 | 1 | 0 | 1 | 0 |
| read_fast, ff_1v98_0C | 0 | 0 | 191 | 1.52 | 0.413 | 1 | 0 | 1 | 0 |
| read_fast, sf_1v62_85C | 0 | 0 | 184 | 2.51 | 0.286 | 1 | 0 | 1 | 0 |
| read_fast, fs_1v98_0C | 0 | 0 | 141 | 1.65 | 0.393 | 1 | 0 | 1 | 0 |
| read_slow, tt_1v80_27C | 0 |  | 209 | 2.26 | 0.192 | 1 | 0 | 1 | 0 |
| read_slow, ss_1v62_0C | 0 |  | 218 | 3.09 | 0.152 | 1 | 0 | 1 | 0 |
| read_slow, ff_1v98_0C | 0 |  | 206 | 1.79 | 0.248 | 1 | 0 | 1 | 0 |
| read_slow, sf_1v62_85C | 0 |  | 194 | 2.83 | 0.165 | 1 | 0 | 1 | 0 |
| read_slow, fs_1v98_0C | 0 |  | 200 | 1.87 | 0.232 | 1 | 0 | 1 | 0 |
| read_coupled (Cc and Cd x1.5), ss_1v62_0C | 0 |  | 184 | 2.85 | 0.268 | 1 | 0 | 1 | 0 |

The limits are 0 wrong bits, at least 100 mV, at most 6 ns (fast) and 15 ns
(slow), and at most 0.6 mW in fast mode at tt_1v80_27C. Every run passed its
search at code 0 and calibrated to code 1, and the model chose code 1 at every
corner, so every search started at code 0 and failed_codes is 0, not the 2 that
a start three below a right choice would give. Code 0 fires before the pair holds
20 mV at every corner, but the latch sits on the lines with the cell attached,
and the cell's charge overrides a latch that has only started to resolve. An
offset decides a read only when sae fires 0.71 ns or more before the 20 mV
point, before the access starts, so the search rejects no code
(trim_range_start in signoff/pending, three attempts in
doc/attempts/trim_range_start.md). The larger first step keeps the
differential at code 1 above 100 mV, with the least margin at fs_1v98_0C
(141 mV), where the slow access device leaves a stored 1 the smallest signal.

| core3 mismatch sample, tt_1v80_27C | read_errors | bl_diff_mv | model code | start | cal_code | failed_codes |
|---|---|---|---|---|---|---|
| 1 | 0 | 193 | 1 | 0 | 1 | 0 |
| 2 | 0 | 188 | 1 | 0 | 1 | 0 |
| 3 | 0 | 190 | 1 | 0 | 1 | 0 |
| 4 | 0 | 186 | 1 | 0 | 1 | 0 |
| 5 | 0 | 192 | 1 | 0 | 1 | 0 |
| 6 | 0 | 189 | 1 | 0 | 1 | 0 |
| 7 | 0 | 210 | 1 | 0 | 1 | 0 |
| 8 | 0 | 185 | 1 | 0 | 1 | 0 |
| 9 | 0 | 187 | 1 | 0 | 1 | 0 |
| 10 | 0 | 201 | 1 | 0 | 1 | 0 |

| Other figure | Value | Limit | Run |
|---|---|---|---|
| Latch offset sigma, 30 samples | 7.69 mV | at most 12 mV | latch_offset, tt_1v80_27C, schematic |
| Latch input noise with kT/C of both lines, rms (an estimate from .noise) | 699 uV (sf_1v62_85C) worst | at most 3000 uV | latch_noise, schematic |
| Model's sense time against core3's | 5.9 % (ff_1v98_0C) worst | at most 15% | model, model against extracted core3 |
| Retention at 85 C, one aged cell read at the calibrated code, worst pattern | 0.122 to 7.387 ms | at least 1 ms (stretch) | retention, every process corner at 85 C, schematic and model |
| Fast trim step, least | 0.236 ns (tt_1v80_27C) | at least 0.16 ns | delay_line, schematic |
| Drift of the sense point against the calibrated code, 0 to 85 C with VDD and VPP over their ranges | 0.64 steps (sf_1v62_85C) | at most 1 step | drift, schematic |
| Code 0's sae before the pair holds 20 mV, fast range | 0.056 ns (ff_1v98_0C) least | at least 0 | control, schematic |
| Idle current, clock stopped / running | 37.4 / 49.5 uA (ff_1v98_0C) | at most 55 / 70 uA | idle, schematic |
| Output receiver current with the lines at VHALF | 0.09 nA (sf_1v62_85C) | at most 10 nA | out_latch, schematic |
| Highest word line while VDD and VPP ramp, either order | 0.196 V (ss_1v62_0C) | at most 0.3 V | power_up, schematic |
| core3 bit-line differential at sense enable 1 ns after the word line | 164 mV (sf_1v62_85C) least | at least 100 mV | core3_sense, extracted |
| core3 latch lean with no signal | 0.91 to 5.09 mV | within 10 mV | core3_sense, extracted |
| core3 sae to half-rail differential, slowest | 1.14 ns | at most 1.3 ns | core3_sense, extracted |
| Failed checks of the logic bench / unknown output bits after reset | 0 / 0 | 0 / 0 | logic, model, Icarus |
| Route violations, worst setup / hold slack of the routed logic, 5% derate | 0, 0.112 / 0.172 ns | 0, at least 0 | flow, stock OpenROAD flow on sky130hd |

In that run both configurations, signoff/ormsense.toml and signoff/core3.toml,
ended SIGNOFF PASS; the stretch row retention is printed and gates nothing.
signoff/pending lists what is not met: the trim that rejects no code, the
retention stretch and the CI's CPU.
doc/crossed_corners.md has each block's shortest bench at four crossed corners.

![read_fast at tt_1v80_27C](doc/plots/read_fast_tt_1v80_27C.png)

The plot is generated by `python3 -m ormsense.plot_read` from the read_fast run
at tt_1v80_27C of that CI run. The top panel shows the search ending at code 1
with ready, the others two verify reads (rows 15 then 0, words 0xFF and 0x00)
with their word lines, sae, bit-lines and dout0.

![core3 as drawn](doc/plots/core3.png)

core3 as drawn by layout/core3.tcl, plotted by `klayout -zz -r
layout/plot_core3.py`: the 48 cells and six reference cells on the left, then
precharge, write drivers and the three latches.

## Setting up

Two commands, from a clone on a machine of the `chip` kind (ngspice 45 with
d_cosim and Icarus, Verilator, Magic, Netgen, KLayout, OpenROAD and Yosys with
OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, and
`signoff`):

    make main     # the whole macro calibrating and reading at tt_1v80_27C, with its figures and plot
    make check    # unit tests, then signoff run on signoff/ormsense.toml and signoff/core3.toml, then the pending list

`make check` is what `.ci/run` calls. Both install the Python packages in
requirements.txt (numpy, matplotlib, pytest) first, and both draw core3 from
layout/core3.tcl into build/layout/. `make main` prints the figures of the read
and writes build/main/read_fast_tt_1v80_27C.png. Three longer sweeps run outside
CI and their results are recorded: `make crossed` runs each block's shortest
bench at the crossed corners of sweeps/crossed.toml (doc/crossed_corners.md),
`make bitline-study` compares folded, twisted and open bit-lines on the model at
every corner, and `make retention-temperature` runs the retention bench at
tt_1v80_27C from 0 to 85 C (both in doc/datasheet.md).

The project needs `signoff`, the sign-off command installed on these machines.
It runs the benches at every corner, holds each figure to the specification and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that all that failed is listed in signoff/pending.

## Simulation time

CI may run on a machine with 2 cores and has 120 minutes, so the whole
`.ci/run` is held to 200 CPU minutes (user plus system). The CI run of commit
64f77da took 242.6 CPU minutes on 8 cores (user 14,411 s plus system 143 s,
34 minutes of wall time) with the machine to itself, measured by
`/usr/bin/time` around `bash .ci/run`; `.ci/run` also prints its own `times`
at the end. The last CI run, of 4998d59 (the same circuits, with the model's
block decks sharing one helper), took 261.1 CPU minutes (user 15,522 s plus
system 144 s, 36 minutes) with nothing else of ours on the machine, so the same
tree moves by about 8% from run to run. The run of 04684a4, the same tree but
for the output latch, took 261 CPU minutes while two other jobs shared the
machine. The run is over the budget by 43 to 61 minutes,
and stays listed as ci_cpu in signoff/pending (four attempts in
doc/attempts/ci_cpu.md).

| Bench | Runs | CPU a run | CPU in all | Budget |
|---|---|---|---|---|
| read_fast | 5 | 7.5 to 8.5 min | 39 min | 33 min |
| read_slow | 5 | 6.8 to 7.2 min | 35 min | 30 min |
| read_coupled | 1 | 6.8 min | 7 min | 6 min |
| core_mismatch | 10 | 7.7 to 8.4 min | 80 min | 65 min |
| The model's block simulations and search in each read run | 21 | 0.2 to 0.3 min | 5 min | 4 min |
| model | 5 | 0.4 to 0.5 min | 2 min | 2 min |
| retention (the deck and the model) | 5 | 1.6 min | 8 min | 6 min |
| latch_noise | 5 | under 0.1 min | 0.5 min | 0.5 min |
| logic | 1 | 0.05 min | 0.1 min | 0.5 min |
| flow | 1 | 4.7 to 5.4 min | 5 min | 5 min |
| control | 5 | 1.8 min | 9 min | 7 min |
| delay_line | 5 | 1.6 min | 8 min | 6 min |
| drift | 5 | 1.1 min | 5 min | 4 min |
| wordline | 5 | 1.3 min | 6 min | 5 min |
| column | 5 | 1.0 min | 5 min | 4 min |
| idle | 5 | 0.6 min | 3 min | 2 min |
| power_up | 5 | 0.6 min | 3 min | 2 min |
| out_latch | 5 | 0.2 min | 1 min | 1 min |
| core3_sense | 5 | 2.4 min | 12 min | 10 min |
| latch_offset (30 samples), the three faults (column, latch_offset and logic at their corners), the layout, its checks and the unit tests | | not timed apart | | 7 min |
| Whole .ci/run | | | 242.6 min | 200 min |

The read runs' CPU is ngspice's analysis time from their logs in the CI run of
64f77da, plus the model's block simulations and search that each run makes
first (12 to 19 s, printed by the model bench as extraction_cpu_s). The model,
logic and flow benches print their own CPU. The block decks print no timing, so
their CPU is the user time of one `signoff sim` at tt_1v80_27C while designing,
times their corners. The model's search from code 0 over the pattern set takes
about 1 s of Icarus time in a run, against about 8 minutes for one transistor
read run.

A read run is 1,067 transistors in the macro and 114 in the bench's kit drivers
and pin loads, against 1,711 and 152 in the first cut: the control (164
transistors, was 614 in kit cells) and the output latches (14 a bit, was 46) are
hand-written. A core_mismatch sample is 765. A run covers 10,700 to 12,900 time
points over 67 to 69 cycles (reset, a two-cycle settle wait, the pattern write,
one search pass and the 20 verify reads, with four user words in read_fast only).
Each run sets one ngspice thread, the KLU solver and a 2 ns largest step. On one
read run at tt the 2 ns step kept every figure within 0.1% of the 0.5 ns step
and saved 6% of the iterations.

The co-simulated logic is an XSPICE device, and ngspice then cuts trtol for the
whole circuit from 7 to 1. Each read run sets it back to 2 (`set xtrtol=2`).
Against 1, on the same circuit and the same machine, run by hand with the read
bench while designing:

| Run | bl_diff_mv | access_ns | power_mw | Time points | Analysis time |
|---|---|---|---|---|---|
| read_fast, ss_1v62_0C | -0.98% | +0.99% | +0.15% | 17,405 to 13,053 | 521 to 463 s |
| read_fast, tt_1v80_27C | -0.08% | +1.08% | +0.16% | 16,568 to 12,467 | 566 to 445 s |
| read_slow, ss_1v62_0C | -0.31% | +1.10% | 0.00% | 15,778 to 11,976 | 548 to 428 s |
| core_mismatch sample 1 | -0.80% | | | 14,150 to 10,718 | 511 to 456 s |

read_errors, user_errors and cal_code did not move. At 3 the access moved 2.3%
and core3's bl_diff 2.5%, and at 7 the access moved 8%, so 2 is the loosest
setting that keeps every figure within 2%.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the macro top (ormsense.spice) |
| layout/ | core3 drawn in Magic (core3.tcl) and its plot |
| rtl/ | Calibration logic (ormsense_cal.sv) |
| model/ | Real-number model of the core (ormsense_model.sv) |
| flow/ | Stock OpenROAD flow script, configuration and constraints for the calibration logic |
| benches/ | Block decks, the co-simulated digital part of the read benches, and the model's and the logic's testbenches |
| ormsense/ | Read, model, retention, logic and flow benches, the model's block simulations, measurements and plots (Python) |
| signoff/ | Sign-off configurations (the macro, and the drawn core3), the locked limits and the pending list |
| sweeps/ | Configurations for runs outside CI (crossed corners, the bit-line study) |
| tests/ | Unit tests, their cases and the planted faults |
| doc/ | Datasheet, design review, failures and attempts |
