# ormsense datasheet

ormsense is a 16-word by 8-bit 1T1C DRAM macro on sky130A. A row is one word and
every access reads or writes a whole row. Each pair's sense latch sits on its own
nodes behind two isolation devices, so it decides on the differential its lines
hold at one instant, the cut, and then restores the row through the same devices
before the word line closes. The cut is timed by a trimmed delay line whose code
is found at start-up by the calibration logic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Core supply, 1.62 to 1.98 V |
| VPP | supply | Word-line high level, 3.3 to 3.6 V |
| VHALF | supply | Precharge level, VDD/2 through about 1 kOhm |
| clk | in | Access clock. The high phase accesses, the low phase precharges. 50 MHz in fast mode, 25 MHz in slow mode |
| rst_n | in | Asynchronous reset, active low. Calibration starts after release |
| mode | in | 1 selects fast mode, 0 slow. Synchronised; a change reruns the calibration |
| start_code[3:0] | in | First trim code of the search, taken at reset release |
| en, we | in | Access enable and write enable, taken at the rising clock edge |
| addr[3:0], din[7:0] | in | Row address and write data, taken at the rising clock edge |
| dout[7:0] | out | Read data, held from the read access time until the next read |
| ready | out | Calibration done, user port live |
| cal_code[3:0], cal_fail | out | Chosen trim code, and a flag that no usable code was found |

The user port is live only while `ready` is high. Before that the calibration
logic owns the core's inputs. A part that ends its fast-mode search with
`cal_fail` runs in slow mode only (see Calibration).

## Access cycle

A read starts when `clk` rises with `en` high and `we` low. The core's input
latches are open while `clk` is low and hold through the high phase, so the row,
the write data and `we` settle during the low phase and the word-line enable is
`clk` gated by the latched `en`. The selected word line and a dummy word line
rise to VPP. The dummy word line opens a reference cell on the other line of the
pair, whose storage node was reset to VHALF during precharge, so both lines
carry the same load and see the same word-line coupling. At the same edge the
control turns off the pull-up of `iso`, the gate line of the isolation devices,
and a weak keeper holds it at VPP.

While `iso` is high each latch node follows its line. The delay line starts from
a light copy of the word-line enable's driver, and when it times out a 5 V
pull-down drives `iso` to ground: this is the cut. A thick-oxide receiver on
`iso` fires `sae` and `sae_b` only once `iso` is near 1 V, well below the point
where the isolation devices turn off, so the latch always regenerates on its own
node of about 25 fF, not on the line. Every latch pulls the shared line `pend`
low until one of its nodes is near ground. When the last latch has resolved,
`pend` rises, `iso` returns to VPP, the output latch enable `ole` opens and
`dout` follows. The latch then restores the line and the cell through the
isolation devices. When `clk` falls the word line closes first, `sae` is held
until the word line is below the cell's threshold, and then the lines and the
latch nodes are equalized to VHALF.

A write is the same cycle with the write driver on from the latched `din`, so
the lines are at the rails before the word line opens. In a write `iso` stays
high and `sae` fires at the delay line's output, and the write driver flips a
latch that has already resolved through the isolation devices, so a write lands
at any trim code.

Inputs must be stable from a setup time before the rising edge of `clk` until
after it. Changes during the high phase are ignored until `clk` falls. The
calibration logic launches its own accesses at the falling edge, half a cycle
ahead.

## Calibration

After reset release the logic waits 2 cycles for the delay-line bias, then
writes the pattern set. Row r holds word k = r >> 1, and bit i of word k is
bit (i mod 3) of k, so each word sits on an even and an odd row and words k and
7 − k are complements:

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| word | 0x00 | 0x49 | 0x92 | 0xDB | 0x24 | 0x6D | 0xB6 | 0xFF |

Starting at `start_code`, it reads rows 0 to 15 and compares each with its word.
At the first wrong word it rewrites that row alone (the failed read wrote the
wrong data back), steps the code up and starts the pass again. The first code
that passes a whole pass, plus one guard step, becomes `cal_code`, and `ready`
rises.

Code 0 of both ranges cuts before the selected cell conducts at every corner, so
a read at code 0 holds no signal at the cut and the latch decides on its own
offset and noise. A part therefore fails its first codes and passes once the
differential at the cut beats its offset and the worst pattern's coupling, and
the calibrated code follows the corner, the die, the mode and the coupling. One
guard step is sized so that a first pass at the noise floor, a few millivolts,
becomes at least 100 mV where the signal builds slowest (a stored 1 at
fs_1v98_0C, whose access device conducts only once the word line is near 2 V).

The fast range ends at code 4. At ss_1v62_0C code 5 reads in 6.39 ns, over the
6 ns of the specification, so the logic never keeps a fast code above 4. A search
that reaches code 4 without a pass, or passes first there, stops with `cal_fail`
and `ready` both set and `cal_code` at 4. Such a part must be run in slow mode,
whose range runs to code 15. In slow mode a search that fails code 15, or passes
first there, ends the same way at code 15.

Leave `start_code` at 0 unless the part's code is known from an earlier
calibration at the same temperature and supplies. A start at or above the part's
first passing code skips the search and keeps a later code than a part started
lower would.

A change of `mode` while `ready` is high reruns the whole calibration. This
overwrites the whole array with the pattern set, so user data is lost.

The trim is set at one temperature and supply, and the part is used over others.
The drift bench calibrates by the macro's own rule at one end of the ranges
(0 C, 1.62 V, VPP 3.3 V) and reads at the other (85 C, 1.98 V, VPP 3.6 V), both
ways, with 36 mV of offset (three sigmas of the 12 mV limit) held against the
data, and no read is wrong at any corner. No recalibration is needed while
temperature and supplies move within their ranges. A mode change or a reset
recalibrates.

## The real-number model

model/ormsense_model.sv is a real-number SystemVerilog model of the core with
the calibration logic's core port. A read shares each cell's charge onto its line
with the time course of the word line, and at sense enable each latch resolves by
the coupled latch equation of "Crosstalk Induced Fault Analysis and Test in
DRAMs" (Yang and Mourad, Section 3 and Appendix I), with the roots built from A, B
and C and the neighbours' regeneration as the driving terms. G_N and G_P (minus
the pfet transconductance, as written there), the line and cell capacitances, the
word-line timing and the delay of every trim code are measured at the corner by
short block simulations (ormsense/model_params.py), and Cc and Cd come from the
extracted core3.

The model bench reads rows 0 and 1 of the extracted core3 with every pair
storing 1, so both cell levels are read with both neighbours swinging the other
way, and compares the time from sae to a half-rail differential with the
model's. Every transistor read run first runs the same block simulations and the
model's search from code 0, and starts its own search three codes below the
model's choice.

| Corner | Transistors, row 0 / row 1 | Model | Error | Model's code, fast / slow | Transistors' code |
|---|---|---|---|---|---|
| tt_1v80_27C | 0.502 / 0.530 ns | 0.502 / 0.527 ns | 0.6% | 1 / 1 | 1 / 1 |
| ss_1v62_0C | 0.725 / 0.973 ns | 0.697 / 0.986 ns | 3.9% | 1 / 1 | 1 / 1 |
| ff_1v98_0C | 0.375 / 0.378 ns | 0.357 / 0.355 ns | 5.9% | 1 / 1 | 1 / 1 |
| sf_1v62_85C | 0.654 / 0.693 ns | 0.667 / 0.716 ns | 3.2% | 1 / 1 | 1 / 1 |
| fs_1v98_0C | 0.403 / 0.401 ns | 0.406 / 0.399 ns | 0.7% | 1 / 1 | 1 / 1 |

Figures from the model bench and the read runs of the CI run of 64f77da (the
transistor times on the extracted core3, the codes of the read runs on the
schematic with its loads). The limit on the error is 15%.

## Delay line

| Range, tt_1v80_27C | Code 0 | Least step | Code 15 |
|---|---|---|---|
| Fast | 0.22 ns | 0.236 ns | 4.09 ns |
| Slow | 0.22 ns | 0.593 ns | 10.24 ns |

Figures from the delay_line bench at tt_1v80_27C in the CI run of commit
64f77da (schematic), measured from the delay line's input. Both ranges run the
same ramp current, and the slow range adds twice each trim load behind a switch,
so code 0 is the same in both. Codes 1 to 15 also carry one extra load, so the
step from code 0 to code 1 is about 1.7 fast steps longer than the others, to
keep code 1 after the signal when a balanced latch passes code 0. The delay is
monotonic in code in both ranges at every corner, the least fast step is 0.236 ns at tt_1v80_27C,
and the block draws 24 to 37 uA static current. Its bias is set by a poly resistor
into a diode-connected nfet, so it needs no start-up circuit, and it settles
within 14.6 ns of the supply at every corner.

## Figures

Macro figures are from the schematic with the drawn core3's extracted line
loads, core3's own figures are from its extracted netlist, and the rest say
where they come from. All are printed by the CI run of commit 64f77da, and the
README gives every read run.

| Figure | tt_1v80_27C | Worst corner | Limit | Source |
|---|---|---|---|---|
| Read access, fast mode | 2.02 ns | 2.85 ns (ss_1v62_0C) | 6 ns | read_fast, schematic |
| Read access, slow mode | 2.26 ns | 3.09 ns (ss_1v62_0C) | 15 ns | read_slow, schematic |
| Least bit-line differential at sae, fast mode | 179 mV | 141 mV (fs_1v98_0C) | 100 mV | read_fast, schematic |
| Least bit-line differential at sae, slow mode | 209 mV | 194 mV (sf_1v62_85C) | 100 mV | read_slow, schematic |
| Wrong bits with Cc and Cd x1.5, fast mode | | 0 (ss_1v62_0C) | 0 | read_coupled, schematic |
| Wrong bits over ten mismatch samples | 0 (tt_1v80_27C) | | 0 | core_mismatch, extracted core3 |
| Power, fast mode, a read every 20 ns | 0.328 mW | 0.413 mW (ff_1v98_0C) | 0.6 mW at tt | read_fast, schematic |
| Calibrated code, both modes | 1 | 1 over every run | | read runs, schematic |
| Latch offset sigma, 30 samples | 7.7 mV | | 12 mV | latch_offset, schematic |
| Model's sense time against core3 | 0.6% | 5.9% (ff_1v98_0C) | 15% | model bench, model and extracted |
| Retention at 85 C, read at the calibrated code | 0.978 ms | 0.122 ms (sf_1v62_85C) | 1 ms (stretch) | retention, schematic and model |
| Drift of the sense point, 0 to 85 C | 0.28 steps | 0.64 steps (sf_1v62_85C) | 1 step | drift, schematic |
| core3 differential at sae 1 ns after the word line | 188 mV | 164 mV (sf_1v62_85C) | 100 mV | core3_sense, extracted |

| Timing, fast mode, control bench | tt_1v80_27C | ss_1v62_0C | ff_1v98_0C |
|---|---|---|---|
| clk to wl_en | 0.14 ns | 0.21 ns | 0.11 ns |
| Code 0's sae before the pair holds 20 mV | 72 ps | 92 ps | 56 ps |
| sae to sae_b skew | 36 ps | 43 ps | 24 ps |

clk to wl_en is from the control bench runs while designing (schematic,
estimated line loads). The other lines are from the CI run of 64f77da.

## Current

| Macro current, VDD + VPP + VHALF | Clock running, en low | Clock stopped |
|---|---|---|
| tt_1v80_27C | 37.9 uA | 27.7 uA |
| ss_1v62_0C | 28.8 uA | 20.4 uA |
| ff_1v98_0C | 49.5 uA | 37.4 uA |
| sf_1v62_85C | 32.9 uA | 24.0 uA |
| fs_1v98_0C | 43.5 uA | 31.5 uA |

Idle currents are from the idle bench in the CI run (schematic, taken from a
transient). Nearly all of it is the delay line's bias, which runs all the time so
that the first access after idle needs no settling. In fast mode with a read
every 20 ns the macro draws 0.328 mW at tt_1v80_27C and 0.413 mW at
ff_1v98_0C (read_fast, transistors).

The calibration logic is digital in the transistor benches, so its power comes
from the stock flow's report on the routed logic (sky130hd, typical library,
tt_025C_1v80): 0.34 mW with every input toggling once in ten cycles. With
its registers holding after `ready`, which is how a user runs it, its clock tree
and registers draw 0.19 mW (power_ready_mw of the flow bench in the same run).
Macro and logic together then come to about 0.52 mW at tt_1v80_27C,
against the specification's 0.6 mW for the macro. The logic's registers are
clocked every cycle after `ready`, and gating that clock is the first cut if the
budget is needed.

## Calibration logic

| Figure | Value | Limit |
|---|---|---|
| Failed checks of the logic bench | 0 | 0 |
| Unknown output bits after reset (Icarus) | 0 | 0 |
| Violations after detailed routing | 0 | 0 |
| Worst setup slack, slow and fast, 5% derate | 0.112 ns | at least 0 |
| Worst hold slack, slow and fast, 5% derate | 0.172 ns | at least 0 |
| Power at tt_025C_1v80, inputs toggling once in ten cycles | 0.336 mW | |
| Power at tt_025C_1v80, registers holding after ready | 0.190 mW | |

The logic bench (benches/logic_tb.sv) runs the calibration logic around the
real-number model in Icarus and checks the search, the guard step, a start above
the sense point, the row rewrite after a failing read, `cal_fail` with a dead
array and with code 15 as the first pass, a mode change while ready, a reset in
the middle of a search, and the user port before and after `ready`. The flow
(flow/run_flow.sh) is the stock OpenROAD flow on sky130hd at 50 MHz with a 5%
derate, timed at ss_100C_1v60 and ff_n40C_1v95. The fast library stops at
1.95 V, below the macro's 1.98 V.

## Retention

retention_ms is the longest hold after which one cell, aged among fresh
neighbours in the pattern set, still reads correctly at the model's calibrated
code in both modes, with three sigmas of the specification's 12 mV offset limit
(36 mV) held against it. The retention deck gives the decay of a stored high and
a stored low node while each line sits at the rail opposite to its cell half of
every cycle, as reads and writes of other rows leave it, and the model finds the
lowest high level and the highest low level that still read.

| Corner, 85 C | Read at the calibrated code | Shared signal above 100 mV |
|---|---|---|
| tt_1v80_27C | 0.978 ms | 0.927 ms |
| ss_1v62_0C | 3.12 ms | 2.94 ms |
| ff_1v98_0C | 0.306 ms | 0.283 ms |
| sf_1v62_85C | 0.122 ms | 0.106 ms |
| fs_1v98_0C | 7.39 ms | 7.48 ms |

![Retention against temperature](plots/retention_temperature.png)

The plot is from `make retention-temperature` (tt_1v80_27C at 0, 27, 55 and
85 C, schematic and model) on the tree of aa4ef40. Retention falls by about
three times every 28 C. The stretch target of 1 ms at 85 C is met at ss_1v62_0C
and fs_1v98_0C, where the nfet is slow, and missed at the other corners, down to
0.12 ms at sf_1v62_85C, where the fast nfet leaks most. A refresh must reach
every row within the figure of the hottest corner the part sees.

## Noise

ngspice's devices are silent in transient, so noise is an estimate. The
latch_noise bench holds one line of a latch with its switches on and takes the
input-referred noise of the other half from .noise over the regeneration
bandwidth 1/(4 tau), with tau the line capacitance over g_mn + g_mp at VHALF. The
kT/C of both lines, sampled at the end of precharge on 44 fF, is added in
quadrature.

| Corner | Latch input noise | kT/C, both lines | Total, rms |
|---|---|---|---|
| tt_1v80_27C | 0.46 mV | 0.43 mV | 0.64 mV |
| ss_1v62_0C | 0.44 mV | 0.41 mV | 0.61 mV |
| ff_1v98_0C | 0.43 mV | 0.41 mV | 0.60 mV |
| sf_1v62_85C | 0.51 mV | 0.47 mV | 0.70 mV |
| fs_1v98_0C | 0.43 mV | 0.41 mV | 0.59 mV |

Figures from the CI run (schematic, an estimate). Against a least differential
of 100 mV at sense enable the total is below 1 mV at every corner.

## Bit-line arrangements

The model compared the drawn folded bit-lines with folded lines twisted at
mid-length and with open bit-lines, over the same pattern set, with
`make bitline-study` (sweeps/study.toml) on the tree of aa4ef40. Twisted lines see both lines
of a neighbouring pair, whose swings cancel, and keep only the coupling between
the two lines of their own pair. Open lines have their partner in the other
array and couple through Cc to a data line on each side. The failing scale is the
least factor on Cc and Cd at which a read of the pattern set fails at the code
calibrated without it, with the 36 mV offset allowance.

| Corner | Arrangement | Code, fast / slow | Least differential at sae, fast / slow | Failing scale, fast / slow |
|---|---|---|---|---|
| tt_1v80_27C | folded | 1 / 1 | 190 / 221 mV | 24 / 24 |
| tt_1v80_27C | twisted | 1 / 1 | 192 / 222 mV | 48 / 48 |
| tt_1v80_27C | open | 1 / 1 | 177 / 207 mV | 3 / 3 |
| ss_1v62_0C | folded | 1 / 1 | 210 / 228 mV | 24 / 24 |
| ss_1v62_0C | twisted | 1 / 1 | 212 / 230 mV | 48 / 48 |
| ss_1v62_0C | open | 1 / 1 | 197 / 215 mV | 3 / 3 |
| ff_1v98_0C | folded | 1 / 1 | 210 / 228 mV | 24 / 24 |
| ff_1v98_0C | twisted | 1 / 1 | 212 / 230 mV | 48 / 48 |
| ff_1v98_0C | open | 1 / 1 | 196 / 213 mV | 3 / 3 |
| sf_1v62_85C | folded | 1 / 1 | 194 / 209 mV | 24 / 24 |
| sf_1v62_85C | twisted | 1 / 1 | 196 / 210 mV | 48 / 48 |
| sf_1v62_85C | open | 1 / 1 | 182 / 196 mV | 3 / 3 |
| fs_1v98_0C | folded | 1 / 1 | 168 / 214 mV | 24 / 24 |
| fs_1v98_0C | twisted | 1 / 1 | 170 / 216 mV | 48 / 48 |
| fs_1v98_0C | open | 1 / 1 | 154 / 199 mV | 2 / 3 |

Every arrangement calibrates to code 1 and reads the pattern set correctly at
every corner. Twisting doubles the coupling margin of the drawn array (a read
first fails at 48 times the extracted Cc and Cd against 24), while open lines
fail at 2 to 3 times, which is why the drawn array is folded. The drawn array
already holds 24 times its coupling, so twisting buys nothing that the
specification's 1.5 asks for, at a cost in area and in shorts between
non-adjacent lines.

![Least differential against trim code](plots/bl_diff_code_fs_1v98_0C.png)

The least differential at sae over the pattern set against the trim code, from
the model with the block figures of the model bench at fs_1v98_0C in the CI run,
where the stored 1 has the least signal (`python3 -m ormsense.plot_model`). At
code 1 the model gives 168 mV in fast mode, while the read_fast run of the
transistors at the same corner gives 141 mV, so the model is about 27 mV
optimistic for the slowest stored 1.

![Trim code over the corners](plots/trim_codes.png)

The calibrated code of every read run and mismatch sample in the CI run beside
the model's choice at the same corner (`python3 -m ormsense.plot_figures`).

![Read access against VDD](plots/access_vdd.png)

## Drawn core

![core3 as drawn](plots/core3.png)

core3 holds three adjacent pairs with their 48 cells, six reference cells,
precharge, write drivers and latches, drawn in Magic from the kit's device
generators (layout/core3.tcl). It is DRC and LVS clean, and its extracted
netlist gives Cc, Cd, the line capacitance and the wire resistance that every
read of the full array takes (signoff/core3.toml, CI run of 64f77da).

## Known limits

- Every read run and every mismatch sample passes its search at code 0 and
  calibrates to code 1, so the search rejects no code. The latch sits on the
  lines with the cell attached, and the cell's charge overrides a latch that
  has only started to resolve, so an offset decides a read only when sae fires
  0.71 ns or more before the pair holds 20 mV (tt_1v80_27C, `make sense-lead`,
  schematic), which is before the access starts. Code 1 is placed late enough
  that the differential there is at least 100 mV, with the least margin at
  fs_1v98_0C (141 mV). doc/attempts/trim_range_start.md gives the three
  attempts, and doc/failures.md the waveform. The model agrees: it passes code 0
  at every corner for the same reason.
- Retention at 85 C under the worst pattern is below the 1 ms stretch target at
  three of the five corners (table above). A refresh must reach every row within that time.
- The drawn line is 43 fF of wire to ground, against 35 fF planned for the whole
  line, so Cs/(Cs + Cbl) is near 0.3, not 0.4.
- The latch takes up to 1.14 ns from sae to a half-rail differential at
  ss_1v62_0C on the drawn core3 (core3_sense, extracted), against 0.9 ns to full
  swing in the access budget. The fast access at ss is still 2.85 ns against
  6 ns.
- The model gives a stored 0 about 25 mV less signal than the transistors do
  (doc/attempts/model_sense_time.md), which errs on the safe side for its choice
  of code.
