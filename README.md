# ormsense

ormsense is a 128-bit 1T1C embedded DRAM macro on sky130A for the scratchpad of an
inference accelerator. It has 16 word lines by 8 folded bit-line pairs, so a row
is one 8-bit word, and two pin-selected read speeds (50 MHz fast, 25 MHz slow).
Each cell is a 5 V nfet_g5v0d10v5 access device on a cap_mim_m3_1 storage
capacitor, and the word lines are driven to a separate VPP of 3.3 to 3.6 V.

The design is built around crosstalk read faults. A latch that fires while its
neighbours swing the other way can be flipped near its metastable point, and since
the read is destructive and writes back at once, a wrong read is a permanent
error. We therefore do not fix the sense timing. Each pair's latch sits on its
own nodes behind two 5 V isolation devices, and a current-starved delay line
with a 4-bit trim sets the instant at which they cut the latch from its lines.
The latch then decides on the differential its lines held at that instant,
including what the neighbours' charge sharing took from it. At start-up a
calibration search writes a pattern set in which every three adjacent pairs see
all eight data states, then steps the trim up from `start_code` until every row
reads back correctly, and adds one guard step. Code 0 cuts before any cell
conducts, so the search rejects early codes on the latch's own offset and noise,
and the chosen timing covers the worst neighbour pattern of this die, whichever
bit-lines are physical neighbours.

## Block diagram

```
                      +--------------+ core_en, core_we, core_addr, core_din, trim, fast
 en, we, addr, din -->| calibration  |----------------------+
 clk, rst_n, mode --->| logic (SV)   |<----------+ q[7:0]   |
 start_code --------->| + input mux  |           |          v
 ready, cal_code <----+--------------+   +-------+--------------------------------------+
 cal_fail                                | control: input latches, pre, wl_en, dwl, wde,|
                                         |   iso (VPP), sae, sae_b, output enable       |
                                VPP ---> | word-line drivers x16 + 2 dummy -> wl (VPP)  |
                                         | cell array 16 x 8 pairs, folded, ref. cells  |
                              VHALF ---> | precharge, equalize, write driver x8         |
                                         | isolation devices x16 <-- iso                |
                                         | sense latches x8 on sl, slb <-- sae, sae_b   |
                                         | delay line (fast, slow, trim[3:0]) -> iso    |
 dout[7:0] <-----------------------------| output latches on sl, slb -> q, dout        |
                                         +----------------------------------------------+
```

The calibration logic only muxes the core's inputs and reads `q` through the
same output latches that drive `dout`, so the read path from `clk` to `dout` is
transistors from end to end. The datasheet (doc/datasheet.md) gives the pins,
the access cycle and the calibration in full.

## Results

The figures below were printed by the CI run of commit 8f7b89f (`.ci/run` on a
clean clone, both sign-off configurations). The run of 69ce87a, on the same
circuits and benches, printed the same figures but for the CPU and read_slow's
power at tt_1v80_27C (0.309 mW). The macro's figures come from the
schematic with the drawn core3's extracted loads: every read run takes the
middle pair's Cc, Cd and line capacitance from the extracted core3 that signoff
hands it, and each line's resistance from its drawn length, and the ten
mismatch samples simulate the extracted core3 itself. core3's own rows are
extracted. Each read run first runs the model's block simulations and its search
from code 0 at its corner, and starts its own search three codes below the
model's choice, clamped at 0. Each latch carries a seeded noise step at the cut,
sized from the latch_noise bench's estimate at the corner (0.94 to 1.12 mV rms).
The CPU column is ngspice's analysis time of the run, with eight runs sharing
eight cores.

| Read bench, corner | read_errors | user_errors | bl_diff_mv | access_ns | power_mw | model code | start | first pass | cal_code | failed_codes | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| read_fast, tt_1v80_27C | 0 | 0 | 227 | 2.89 | 0.486 | 2 | 0 | 1 | 2 | 1 | 7.9 min |
| read_fast, ss_1v62_0C | 0 | 0 | 235 | 4.26 | 0.403 | 2 | 0 | 1 | 2 | 1 | 9.3 min |
| read_fast, ff_1v98_0C | 0 | 0 | 235 | 2.22 | 0.644 | 2 | 0 | 1 | 2 | 1 | 8.4 min |
| read_fast, sf_1v62_85C | 0 | 0 | 216 | 3.52 | 0.436 | 2 | 0 | 1 | 2 | 1 | 8.6 min |
| read_fast, fs_1v98_0C | 0 | 0 | 186 | 2.42 | 0.594 | 2 | 0 | 1 | 2 | 1 | 8.9 min |
| read_slow, tt_1v80_27C | 0 |  | 247 | 3.69 | 0.310 | 2 | 0 | 1 | 2 | 1 | 7.9 min |
| read_slow, ss_1v62_0C | 0 |  | 249 | 5.04 | 0.257 | 2 | 0 | 1 | 2 | 1 | 8.2 min |
| read_slow, ff_1v98_0C | 0 |  | 241 | 3.04 | 0.428 | 2 | 0 | 1 | 2 | 1 | 8.4 min |
| read_slow, sf_1v62_85C | 0 |  | 221 | 4.45 | 0.279 | 2 | 0 | 1 | 2 | 1 | 7.0 min |
| read_slow, fs_1v98_0C | 0 |  | 227 | 3.13 | 0.378 | 2 | 0 | 1 | 2 | 1 | 7.3 min |
| read_coupled, ss_1v62_0C | 0 |  | 225 | 4.25 | 0.399 | 2 | 0 | 1 | 2 | 1 | 7.4 min |
| read_fast_last, ss_1v62_0C | 0 |  | 235 | 5.75 | 0.406 |  | 3 | 3 | 4 | 0 | 8.0 min |

| core3 mismatch sample, tt_1v80_27C | read_errors | bl_diff_mv | model code | start | first pass | cal_code | failed_codes | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 199 | 2 | 0 | 1 | 2 | 1 | 5.0 min |
| 2 | 0 | 192 | 2 | 0 | 1 | 2 | 1 | 4.8 min |
| 3 | 0 | 190 | 2 | 0 | 1 | 2 | 1 | 5.2 min |
| 4 | 0 | 201 | 2 | 0 | 1 | 2 | 1 | 4.3 min |
| 5 | 0 | 192 | 2 | 0 | 1 | 2 | 1 | 5.1 min |
| 6 | 0 | 201 | 2 | 0 | 1 | 2 | 1 | 5.5 min |
| 7 | 0 | 203 | 2 | 0 | 1 | 2 | 1 | 5.5 min |
| 8 | 0 | 192 | 2 | 0 | 1 | 2 | 1 | 5.4 min |
| 9 | 0 | 198 | 2 | 0 | 1 | 2 | 1 | 5.8 min |
| 10 | 0 | 193 | 2 | 0 | 1 | 2 | 1 | 5.3 min |

The limits are 0 wrong bits, at least 100 mV, at most 6 ns (fast) and 15 ns
(slow), at most 0.6 mW in fast mode at tt_1v80_27C, and at least one rejected
code in every run and sample. Code 0 cuts before the selected cell conducts, so
every run and every sample fails it on the latch's offset and noise, passes
first at code 1 and keeps code 2. The model keeps code 2 at every corner as
well, so its first pass is the transistors' and the search starts at 0.
read_fast_last starts one below the fast range's last usable code at
ss_1v62_0C, so it keeps code 4 and shows the access there, the longest that a
fast part can have.

| Other figure | Value | Limit | Run |
|---|---|---|---|
| Latch offset sigma, 30 samples, with the isolation devices' injection | 4.9 mV | at most 12 mV | latch_offset, tt_1v80_27C, schematic |
| Latch regeneration time constant | 57 ps (sf_1v62_85C) worst | at most 60 ps | latch_offset, schematic |
| Latch input noise with kT/C of both latch nodes, rms (an estimate from .noise) | 1115 uV (sf_1v62_85C) worst | at most 3000 uV | latch_noise, schematic |
| Model's sense time against core3's, from the transistors' differential at sae | 9.8 % (ff_1v98_0C) worst | at most 15% | model, model against extracted core3 |
| Retention at 85 C, one aged cell read at the calibrated code, worst pattern | 1.49 ms (sf_1v62_85C) least, 12.6 ms most | at least 1 ms (stretch) | retention, every process corner at 85 C, schematic and model |
| Code 0's cut before a stored 0 conducts, fast / slow | 42 / 43 ps (sf_1v62_85C) least | at least 0 | control, schematic |
| Pair differential one step after it first holds 2 mV, fast / slow | 103 / 158 mV (fs_1v98_0C) least | at least 100 mV | control, schematic |
| Least fast trim step | 0.456 ns (ff_1v98_0C) | at least 0.16 ns | delay_line, schematic |
| Wrong reads after drift, calibrated at one end of temperature, VDD and VPP and read at the other with 36 mV against the data | 0 | 0 | drift, schematic |
| Writes lost over a resolved latch / decisions reversed at reconnect | 0 / 0 | 0 / 0 | column, schematic |
| Low latch node when pend rises | 14.4 % of VDD (sf_1v62_85C) worst | at most 20% | column, schematic |
| Idle current, clock stopped / running | 37.4 / 49.5 uA (ff_1v98_0C) | at most 55 / 70 uA | idle, schematic |
| Output receiver current with the latch nodes at VHALF | 0.09 nA (sf_1v62_85C) | at most 10 nA | out_latch, schematic |
| Highest word line while VDD and VPP ramp, either order | 0.174 V (ss_1v62_0C) | at most 0.3 V | power_up, schematic |
| core3 bit-line differential at sense enable 1 ns after the word line | 109 mV (fs_1v98_0C) least | at least 100 mV | core3_sense, extracted |
| core3 latch lean with no signal | -2.1 to -4.1 mV | within 10 mV | core3_sense, extracted |
| core3 sae to half-rail differential on sl, slb, slowest | 0.306 ns (ss_1v62_0C) | at most 1.3 ns | core3_sense, extracted |
| Failed checks of the logic bench / unknown output bits after reset | 0 / 0 | 0 / 0 | logic, model, Icarus |
| Route violations, worst setup / hold slack of the routed logic, 5% derate | 0, 0.139 / 0.173 ns | 0, at least 0 | flow, stock OpenROAD flow on sky130hd |

In that run both configurations, signoff/ormsense.toml and signoff/core3.toml,
ended SIGNOFF PASS; the stretch row retention is printed and gates nothing.
signoff/pending lists what is not met or not built: the CI's CPU, and the
review findings that belong to the compact redraw, the model's time integration
and the logic bench's new cases. doc/crossed_corners.md has each block's
shortest bench at four crossed corners, run on the landed design (tree of
64f77da) and not again since.

![read_fast at tt_1v80_27C](doc/plots/read_fast_tt_1v80_27C.png)

The plot is generated by `python3 -m ormsense.plot_read` from the read_fast run
at tt_1v80_27C of that CI run. The top panel shows the search failing code 0,
passing code 1 and keeping code 2 with ready, the others two verify reads (rows
15 then 0, words 0xFF and 0x00) with their word lines, iso, sae, bit-lines and
latch nodes, and dout0. The latch resolves on sl and slb while the lines hold
their signal, and restores the lines once iso rises.

![core3 as drawn](doc/plots/core3.png)

core3 as drawn by layout/core3.tcl, plotted by `klayout -zz -r
layout/plot_core3.py`: the 48 cells and six reference cells on the left, then
precharge, write drivers, the isolation devices and the three latches.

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
and writes build/main/read_fast_tt_1v80_27C.png. Four longer runs stay outside
CI and their results are recorded: `make crossed` runs each block's shortest
bench at the crossed corners of sweeps/crossed.toml (doc/crossed_corners.md),
`make bitline-study` compares folded, twisted and open bit-lines on the model at
every corner, `make retention-temperature` runs the retention bench at
tt_1v80_27C from 0 to 85 C (both in doc/datasheet.md), and `make code0-noise`
reads the pattern set at code 0 with and without the latch's noise
(doc/failures.md). The first three were last run on the landed design, whose
latch sat on the lines, and their records say so.

The project needs `signoff`, the sign-off command installed on these machines.
It runs the benches at every corner, holds each figure to the specification and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that all that failed is listed in signoff/pending.

## Simulation time

CI may run on a machine with 2 cores and has 120 minutes, so the whole
`.ci/run` is held to 200 CPU minutes (user plus system). The CI run of commit
8f7b89f took 221.6 CPU minutes on 8 cores (user 13,137 s plus system 157 s, 36
minutes of wall time), measured by `/usr/bin/time` around `bash .ci/run` on a
clean clone with an empty HOME; `.ci/run` also prints its own `times` at the
end. The run of 69ce87a, on the same circuits and benches but a more loaded
machine, took 397.9 CPU minutes (68 minutes), so a run's CPU moves by nearly
two times with the machine's load. Either is over the budget, which stays listed
as ci_cpu in signoff/pending (five attempts in doc/attempts/ci_cpu.md). On a
two-core machine the run would take about two hours at the lighter figure,
against CI's 120 minutes.

The isolated latch regenerates in about 0.2 ns on its own node, and ngspice
takes fine steps around every sense point: one read run is 15,900 to 18,700
time points and 7 to 9 minutes of analysis with eight runs sharing the machine
in the run of 8f7b89f (14 to 18 minutes in the run of 69ce87a). Two of every
three CPU minutes are the 22 read runs and mismatch samples (149.2 minutes).

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| read_fast | 5 | 7.9 to 9.3 min | 43.1 min |
| read_slow | 5 | 7.0 to 8.4 min | 38.8 min |
| read_coupled | 1 | 7.4 min | 7.4 min |
| read_fast_last | 1 | 8.0 min | 8.0 min |
| core_mismatch | 10 | 4.3 to 5.8 min | 51.8 min |
| Every other bench, the faults, the layout and its checks, the flow and the unit tests | | | 72.4 min |
| Whole .ci/run | | | 221.6 min |

The read runs' CPU is ngspice's analysis time from their logs in the CI run of
8f7b89f, which includes neither the model's block simulations and search that
each run makes first (about 20 s) nor Python. The rest is the whole run's CPU
less the read runs'. A read run is 1,158 transistors with the bench's kit
drivers and pin loads. Each run sets one ngspice thread, the KLU solver, a 2 ns
largest step (too long for the late slow codes, which no CI run reaches:
doc/failures.md, "A read stepped across its cut") and trtol 2 (`set xtrtol=2`), since the co-simulated logic makes
ngspice cut trtol to 1 for the whole circuit. On the revised read_fast deck at
tt_1v80_27C trtol 3 saved 14% of the time and moved the power figure 2.3%, and
Gear integration took 38% longer, so neither was taken (doc/attempts/ci_cpu.md).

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
