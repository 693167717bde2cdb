# Attempts: retention of 1 ms at 85 C

The cell is one nfet_g5v0d10v5 of W 0.42 um and L 0.5 um over a 3.4 um square
MIM capacitor (25 fF typical). Under the worst pattern its line sits at the rail
opposite to the stored level for half of every cycle, so a stored 1 sees its
access device at Vgs = 0 with the whole supply across it. At sf_1v62_85C that
device leaks 315 pA, and the retention bench gives 0.122 ms against the 1 ms of
the stretch row. Three attempts were built and measured. The first and the third
meet the row at sf_1v62_85C, but the longer access device slows the charge
sharing, and with the present sense timing both drop bl_diff_fast at
fs_1v98_0C to about 60 mV against its binding 100 mV row. Neither is adopted here, and
the row stays listed as retention_stretch, unmet.

## Best figure

2.11 ms at sf_1v62_85C with an access device of L 1 um and a 5.0 um wide
capacitor (attempt 3), against 0.122 ms for the present cell. An access device of
L 1 um alone gives 1.37 ms (attempt 1). Both are from the retention bench in trial
copies of 04684a4 (schematic cell, read by the model with parameters from the
redrawn core3, extracted).

## How the attempts were measured

Every attempt changed spice/dram_cell.spice and redrew core3 from
layout/core3.tcl, so that the model's parameters, the model bench and core3_sense
see the new cell on the extracted netlist. Each redrawn core3 passed DRC and LVS
(`signoff run signoff/core3.toml --only drc,lvs`). The word-line loads that stand
for a row's cells in ormsense/model_params.py and benches/wordline.sp were given
the same device and capacitance. The column bench got four extra measures in the
trial copies only: the level of row 0's cell after the word line closes on a
written 1 and on a written 0, and the time from the write data to 90% (writing a
1) or 10% (writing a 0) of VDD. The word line closes 5.9 ns after the write data
arrives in that bench. Every run is `signoff sim` with one ngspice thread, and the
present cell was run the same way in its own copy.

The leakage against channel length came from a DC operating point of one device,
at sf_1v62_85C with 1.62 V across it and the gate at 0 V. The drive is the
current with the gate at VPP (3.6 V), the line at VDD and the node at VHALF.

| Access device | Leakage at Vgs = 0 (pA) | Drive (uA) |
|---|---|---|
| L 0.5 um (present) | 315 | 77 |
| L 0.6 um | 102 | 64 |
| L 0.75 um | 48 | 51 |
| L 1.0 um | 22 | 37 |
| L 1.5 um | 11 | 25 |
| Two of L 0.5 um in series | 78 | 42 |

The kit's model is binned, and the step from L 0.5 to 0.6 um alone cuts the
leakage three times. From 1 to 1.5 um the leakage only halves while the drive
falls by a third, so L 1 um was taken. Two devices in series leak 3.5
times more than one of L 1 um for 14% more drive, so they were not built.

## Figures

Retention is at sf_1v62_85C, every other figure at ss_1v62_0C, where the cell
writes and shares its charge slowest.

| Figure | Present cell | Attempt 1: L 1 um | Attempt 2: 5.0 um capacitor | Attempt 3: both |
|---|---|---|---|---|
| retention_ms (schematic and model) | 0.122 | **1.37** | 0.188 | **2.11** |
| signal_retention_ms (schematic) | 0.106 | 1.27 | 0.170 | 2.02 |
| Stored 1 after the write, retention deck (V) | 1.590 | 1.576 | 1.599 | 1.589 |
| Lowest stored 1 that still reads, fast mode (V) | 0.992 | 1.004 | 0.961 | 0.979 |
| Model bench: signal at sae, stored 1 / stored 0 (mV, extracted) | 236 / 261 | 204 / 263 | 295 / 323 | 231 / 313 |
| Model bench: sense time, stored 1 / stored 0 (ns, extracted) | 0.725 / 0.973 | 0.721 / 0.899 | 0.575 / 0.848 | 0.629 / 0.779 |
| model_sense_time (%, at most 15) | 3.85 | 8.06 | 5.92 | 14.85 |
| bl_diff_fast at the calibrated code (mV, at least 100, schematic) | 194 | 121 | not run | 124 |
| Calibrated code, read errors, access_fast (ns) | 1, 0, 2.82 | 1, 0, 2.82 | not run | 1, 0, 2.82 |
| bl_diff_fast at fs_1v98_0C (mV, at least 100, schematic) | not run | **59.9** | not run | **61.5** |
| bl_diff_core3 (mV, at least 100, extracted) | 194 | 158 | not run | 179 |
| Slowest core3 sense time (ns, at most 1.3, extracted) | 1.138 | 1.047 | not run | 0.901 |
| Column: write of a 1 to 90% of VDD (ns, schematic) | 1.69 | 2.77 | 2.09 | 3.68 |
| Column: write of a 0 to 10% of VDD (ns, schematic) | 0.89 | 1.22 | 1.10 | 1.57 |
| Column: stored 1 / stored 0 after the write (V, schematic) | 1.600 / -0.026 | 1.574 / -0.054 | 1.605 / -0.020 | 1.548 / -0.039 |
| column_write_over_latch, errors | 0 | 0 | 0 | 0 |
| column_lean (mV, within 10) | -0.24 | -0.77 | -0.89 | -1.22 |
| wordline_rise (ns, at most 1.5, schematic) | 0.605 | not run | not run | 0.642 |
| core3 area (um2) | 8,489 | 8,489 | 8,617 | 8,617 |

## Attempt 1: an access device of L 1 um

A longer channel is the usual cure for subthreshold leakage, and the table above
shows that 1 um cuts it 14 times at the cost of half the drive. The device grows
toward its line, so the storage node, its via stack and the capacitor stay where
they are, and the row keeps its height and the core its area. The reference
cells' straps were shortened to match the array cells' shorter ones.

Retention at sf_1v62_85C rose from 0.122 to 1.37 ms, which meets the row with
37% to spare. The written 1 stayed within 15 mV. The cost is in the charge
sharing and the write. With half the drive, the stored 1 gives 32 mV less signal
at sae in the model bench and 36 mV less in core3_sense (158 against 194 mV,
still 58 mV above the row). The model's charge-sharing time for a stored 1 went
from 0.24 to 0.49 ns. The stored 1 takes 2.77 ns instead of 1.69 ns to reach 90%
of VDD in the column bench, and the cell keeps 26 mV less once the word line
closes, with no write error. core3_sense timed the latch 0.09 ns faster, which
was not traced further.

The calibrated read (read_fast at ss_1v62_0C) still stopped at code 1 with no
read error and the same access time, but bl_diff_fast fell from 194 to 121 mV
against the 100 mV row. The search keeps the same code, and so the same sense
time, while the stored 1 shares its charge at half the rate. The calibrated read
lost 73 mV where core3_sense lost 36 mV.

At fs_1v98_0C, where the present cell has its least bl_diff_fast (141 mV in the
CI runs of 39b3a6a and b772d06), the same read calibrated to code 1 with no read
error, but bl_diff_fast was 59.9 mV, a miss of the binding row.

Result: the retention row is met, but bl_diff_fast fails at fs_1v98_0C, so this
cell cannot be taken with the present sense timing.

## Attempt 2: a larger capacitor

The cell's capacitor only fills 3.4 um of each cell's 8 um in the row, so it can
widen in place. At 5.0 um it has 47% more area (the model's cell capacitance
went from 33 to 47 fF at ss_1v62_0C), and core3 grows 1.5% because its outer
capacitors reach further out. It passed DRC and LVS.

Retention rose only to 0.188 ms. More charge lasts longer and the larger signal
lets the stored 1 fall 31 mV further before a read fails, but the leakage through
an L 0.5 um device is large enough that the node still empties in a fraction of a
millisecond. A capacitor alone would have to grow about eight times, which the
row cannot hold. Every other figure improved or stayed close: 59 mV more signal
at sae for a stored 1, a faster latch, and a write of a 1 that took 2.09 ns
instead of 1.69 ns.

Result: not met, and out of reach by the capacitor alone.

## Attempt 3: L 1 um and the 5.0 um capacitor

The larger capacitor pays back the signal that the longer device costs, and it
adds to the retention of attempt 1.

Retention at sf_1v62_85C rose to 2.11 ms, twice the row. The signal at sae for a
stored 1 came back to within 6 mV of the present cell in the model bench, and
core3_sense gave 179 mV, with the latch 0.24 ns faster than on the present cell.
The calibrated read did not share that gain. bl_diff_fast at ss_1v62_0C was 124
mV, only 4 mV above attempt 1, because the larger capacitor also slows the charge
sharing through the same device (the model's charge-sharing time for a stored 1
was 0.64 ns). The write is the slowest of the four. A stored 1 needs 3.68 ns to
reach 90% of VDD, which uses most of the column bench's 5.9 ns, and it keeps
1.548 V, 52 mV below the present cell. The model bench's agreement row is at its
limit too. The model's sense time for the stored 0 came out 15% slower than the
transistors' (0.895 against 0.779 ns), 14.85% against a 15% limit, so the
model's fit of the latch on a larger cell would need work as well.

Result: the row is met, with the most margin, at the cost of the write, of the
model's agreement and of most of the calibrated read's signal. At fs_1v98_0C
the calibrated read gave 61.5 mV, no better than attempt 1, so bl_diff_fast
fails there too and this cell cannot be taken with the present sense timing
either.

## Ideas not built

A word line held below VSS needs a negative supply, and the macro has no pin for
one. A narrower access device is not possible, because W 0.42 um is already the
kit's least width for the g5v0d10v5 device. A higher stored level is not
available either. VPP writes the full line level into the cell (1.59 V at
sf_1v62_85C with VDD at 1.62 V), and a level above VDD would need a write driver
and lines on a higher rail.

## Where this leaves the row

A cell that holds a 1 for 1 ms at sf_1v62_85C needs about an eighth of the
present leakage, and in this kit only a longer channel gives that. A longer
channel halves the drive, and the calibration, which stops at code 1 on every
cell tried, then senses a signal that is still building. Taking attempt 1 or 3
would need a later sense point as well, such as a larger guard step or a first
code later in the delay line for the fast range, and that moves the access time
and every read row. The row stays unmet with the best figure above.

Adopting a cell of attempt 1 or 3 would change spice/dram_cell.spice (the access
device's L and for attempt 3 the capacitor's width, with their comments),
layout/core3.tcl (the device's L, its contact offsets, the reference cells'
straps and for attempt 3 the capacitor's width), the word-line loads in
ormsense/model_params.py, benches/wordline.sp and benches/control.sp, and for
attempt 3 the Cs of benches/latch_offset.sp. core3's drawing changes, so its DRC,
LVS and extraction are redone, and every row is rerun: the read runs and mismatch
samples, core3_sense, the model, column, wordline and control benches, retention
at every corner, and the crossed corners and the retention-temperature plot in
the documents.
