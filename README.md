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

All figures below are from the schematic (hand-written netlists with estimated
wire loads and estimated Cc and Cd). No layout is drawn yet, and the model is not
built yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| User words written and read back wrong | 0 | 0 | read_fast, tt_1v80_27C, schematic |
| Wrong bits over the pattern set, fast mode | 0 | 0 | read_fast, tt_1v80_27C, schematic |
| Least bit-line differential at sae, fast mode | 326 mV | at least 100 mV | read_fast, tt_1v80_27C, schematic |
| Read access, fast mode | 2.96 ns | at most 6 ns | read_fast, tt_1v80_27C, schematic |
| Power, fast mode, a read every 20 ns | 0.388 mW | at most 0.6 mW | read_fast, tt_1v80_27C, schematic |
| Calibrated code, fast mode (codes failed before it) | 1 (0) | | read_fast, tt_1v80_27C, schematic |
| Latch offset sigma, 30 samples | 7.7 mV | at most 12 mV | latch_offset, tt_1v80_27C, schematic |
| Retention at 85 C, decay of the stored level only | 199 ms | at least 1 ms (stretch) | retention, tt_1v80_27C at 85 C, schematic |

These were run one bench at one corner with `signoff sim` while designing. Every
other corner and row is run by CI, and signoff/pending lists what is not met or
not built yet.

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
minutes on one core) for 1,703 transistors, 10,157 circuit equations and 23,615
time points over 1.51 us of simulated time (76 clock cycles: reset, settle wait,
pattern write, one search pass, 20 verify reads and four user words). The read
benches therefore take `minutes = 45`. The 11 read runs and 10 mismatch samples
of a whole sign-off fit in about an hour on 8 cores.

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
