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
 cal_fail                                | control (kit cells): input registers, pre,   |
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

All figures below come from the schematic: hand-written netlists with estimated
wire loads and estimated Cc and Cd. No layout is drawn yet, and the model is not
built yet. They were printed by one whole `signoff run signoff/ormsense.toml` of
this tree, made while designing, and CI prints them again on every landing.

| Read bench, corner | read_errors | user_errors | bl_diff_mv | access_ns | power_mw | cal_code |
|---|---|---|---|---|---|---|
| read_fast, tt_1v80_27C | 0 | 0 | 326 | 2.96 | 0.388 | 1 |
| read_fast, ss_1v62_0C | 0 | 0 | 192 | 4.28 | 0.278 | 1 |
| read_fast, ff_1v98_0C | 0 | 0 | 317 | 2.18 | 0.683 | 1 |
| read_fast, sf_1v62_85C | 0 | 0 | 293 | 3.70 | 0.316 | 1 |
| read_fast, fs_1v98_0C | 0 | 0 | 323 | 2.42 | 0.604 | 1 |
| read_slow, tt_1v80_27C | 0 | 0 | 332 | 3.32 | 0.244 | 1 |
| read_slow, ss_1v62_0C | 0 | 0 | 327 | 4.76 | 0.154 | 1 |
| read_slow, ff_1v98_0C | 0 | 0 | 320 | 2.49 | 0.514 | 1 |
| read_slow, sf_1v62_85C | 0 | 0 | 295 | 4.16 | 0.187 | 1 |
| read_slow, fs_1v98_0C | 0 | 0 | 358 | 2.72 | 0.439 | 1 |
| read_coupled (Cc and Cd x1.5), ss_1v62_0C | 0 | 0 | 182 | 4.27 | 0.279 | 1 |

The limits are 0 wrong bits, at least 100 mV, at most 6 ns (fast) and 15 ns
(slow), and at most 0.6 mW in fast mode at tt_1v80_27C. The power at ff and fs is
above 0.6 mW, and the specification holds power at the typical corner only.
Every run passed the search at code 0 and calibrated to code 1 (see Known limits
in the datasheet).

| Other figure | Value | Limit | Run |
|---|---|---|---|
| Wrong bits on core3, 10 mismatch samples, each calibrated | 0 in each | 0 | core_mismatch, tt_1v80_27C, schematic |
| Latch offset sigma, 30 samples | 7.7 mV | at most 12 mV | latch_offset, tt_1v80_27C, schematic |
| Retention at 85 C, decay of the stored level only | 168 to 228 ms | at least 1 ms (stretch) | retention, every corner at 85 C, schematic |
| Fast trim step, least | 0.187 ns (tt), 0.229 ns (ss) | at least 0.16 ns | delay_line, schematic |

signoff/pending lists what is not met or not built yet.

## Setting up

Two commands, from a clone on a machine of the `chip` kind (ngspice 45 with
d_cosim and Icarus, Verilator, the sky130A PDK under `PDK_ROOT`, and `signoff`):

    make main     # the whole macro calibrating and reading at tt_1v80_27C, with its figures and plot
    make check    # unit tests, then signoff run on signoff/ormsense.toml, then the pending list

`make check` is what `.ci/run` calls. Both install the Python packages in
requirements.txt (numpy, matplotlib, pytest) first. `make main` prints the
figures of the read and writes build/main/read_fast_tt_1v80_27C.png.

The project needs `signoff`, the sign-off command installed on these machines.
It runs the benches at every corner, holds each figure to the specification and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that all that failed is listed in signoff/pending.

## Simulation time

The first whole read_fast run at tt_1v80_27C took 1,279 s of CPU time (21.5
minutes on one otherwise idle core) for 1,703 transistors, 10,157 circuit
equations and 23,615 time points over 1.51 us of simulated time (76 clock cycles:
reset, settle wait, pattern write, one search pass, 20 verify reads and four user
words). The read benches therefore take `minutes = 45`. With eight runs at once
on 8 cores each read run took 1,860 to 2,010 s (1,711 transistors after the
sense-hold chain grew), and a core3 mismatch sample about as long, because the
control block's kit cells are a third of the devices. A whole sign-off took about
90 minutes on 8 cores, over the 30-minute aim and inside CI's 120 minutes.

Each run sets one ngspice thread, the KLU solver and a 0.5 ns largest step (the
integrator refines every edge below that). A 20 ps step, which ngspice also takes
as the largest step, made the same run several times slower.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the macro top (ormsense.spice) |
| rtl/ | Calibration logic (ormsense_cal.sv) |
| benches/ | Block decks, and the co-simulated digital part of the read benches |
| ormsense/ | Read bench, measurements and plots (Python) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, their cases and the planted faults |
| doc/ | Datasheet, design review, failures and attempts |
