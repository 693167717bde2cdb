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
| cal_code[3:0], cal_fail | out | Chosen trim code, and a flag that the search found no pass below its range's last code |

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

![Read access of row 0, fast mode, tt_1v80_27C](plots/access_tt_1v80_27C.png)

The diagram is one verify read of row 0 after a read of row 15 (words 0x00 and
0xFF), from the read_fast run at tt_1v80_27C of the CI run of 69ce87a
(schematic with the drawn core3's extracted line loads), plotted by
`python3 -m ormsense.plot_access`. Times are from the rising `clk` edge. The
lines hold their shared signal from the cut until `iso` rises about 1.5 ns
later, and only then does the latch restore them.

| Event, fast mode, tt_1v80_27C, code 2 | Time from clk |
|---|---|
| wl_en rises | 0.16 ns |
| Word line 0 at VPP/2 | 0.52 ns |
| sae at VDD/2 | 1.79 ns |
| dout0 at VDD/2 | 2.79 ns |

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
and `ready` both set and `cal_code` at 4. Such a part must be run in slow mode.

The slow search runs to code 15, but its upper codes are not usable at every
corner. In slow mode a search that fails code 15, or passes first there, ends
the same way at code 15, but a first pass at code 14 keeps code 15 with
`cal_fail` low. Slow code 15 reads in more than the specification's 15 ns at
tt_1v80_27C (18.5 ns, every read correct). At sf_1v62_85C sae fires at most
0.34 ns before `clk` falls and the latches resolve 0.5 to 0.8 ns after it, so
the output latch never opens and `dout` never changes, although that search
passed first at code 14 and kept code 15 with `cal_fail` low. At ss_1v62_0C the delay
line's output rises only after `clk` falls, no cut follows, and the search
failed codes 14 and 15. `cal_fail` stays low at those codes, so a slow-mode
part whose `cal_code` is near the top of the range must be treated as failing.
These figures are from hand runs of the read bench on the circuits of 3c2ade1
(schematic with the drawn core3's loads): `signoff sim` of read_slow with
`--start-code 14` added to the bench's command, and the deck it wrote run again
with ngspice's step held to 0.1 ns, without which the tt_1v80_27C run stepped
across its cut (doc/failures.md, "A read stepped across its cut").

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
with the time course of the word line, and each line loses part of its signal to
its partner through Cc and picks up the neighbouring pair's through Cd, until the
cut. At the cut each latch holds its pair's differential, and at sae it resolves
on its own nodes by the coupled latch equation of "Crosstalk Induced Fault
Analysis and Test in DRAMs" (Yang and Mourad, Section 3 and Appendix I), with
the roots built from A, B and C. Behind the isolation devices the two nodes
carry C_LATCH to ground and C_LATCH_PAIR between them and no neighbour couples
in, so the growing root is (G_N - G_P)/(C_LATCH + 2 C_LATCH_PAIR). A
differential inside three sigmas of the latch's input noise decides at random
in silicon, and the model takes it as wrong, so its choice errs a code late.

G_N and G_P (minus the pfet transconductance, as written there) come from a
latch cut from its lines before sae, held at levels along its regeneration. The
line, cell and latch-node capacitances come from the extracted core3 with the
output latch's receivers on the nodes, the word-line timing, the gap from the cut
to sae and the delay of every trim code from short block simulations of the
control, the word-line driver and the delay line, and the noise from the
latch_noise bench, all at the corner (ormsense/model_params.py).

The model bench reads rows 0 and 1 of the extracted core3 with every pair
storing 1, so both cell levels are read with both neighbours swinging the other
way, and times each latch from sae at VDD/2 to a half-rail differential on sl
and slb. The model starts from the transistors' differential at sae, so the
comparison tests the latch equation alone. Every transistor read run first runs
the same block simulations and the model's search from code 0, and starts its
own search three codes below the model's choice.

| Corner | Transistors, row 0 / row 1 | Model from their differential at sae | Error | Model's code, fast / slow | Transistors' first pass, fast / slow |
|---|---|---|---|---|---|
| tt_1v80_27C | 0.218 / 0.194 ns | 0.223 / 0.184 ns | 5.1% | 2 / 2 | 1 / 1 |
| ss_1v62_0C | 0.298 / 0.262 ns | 0.311 / 0.248 ns | 5.3% | 2 / 2 | 1 / 1 |
| ff_1v98_0C | 0.147 / 0.139 ns | 0.141 / 0.126 ns | 9.8% | 2 / 2 | 1 / 1 |
| sf_1v62_85C | 0.257 / 0.234 ns | 0.257 / 0.218 ns | 6.8% | 2 / 2 | 1 / 1 |
| fs_1v98_0C | 0.211 / 0.170 ns | 0.218 / 0.169 ns | 3.2% | 2 / 2 | 1 / 1 |

Sense times from the model bench (transistors on the extracted core3), codes from
the read runs (schematic with the drawn core3's loads), all in the CI run of
69ce87a. The limit on the error is 15%. The model keeps code 2 at every corner,
so its first pass is code 1, the same as the transistors'. The latch node comes
to 25.4 to 25.8 fF to ground and 8.3 to 9.4 fF to its partner on the extracted
core3, and the gap from the cut to sae is 0.10 ns (ff_1v98_0C) to 0.20 ns
(ss_1v62_0C).

## Delay line

| Range, from the delay line's input | tt_1v80_27C | ss_1v62_0C | ff_1v98_0C | sf_1v62_85C | fs_1v98_0C |
|---|---|---|---|---|---|
| Code 0 | 0.13 ns | 0.21 ns | 0.09 ns | 0.16 ns | 0.11 ns |
| Least fast step | 0.532 ns | 0.555 ns | 0.456 ns | 0.555 ns | 0.456 ns |
| Fast code 4, the last usable | 2.39 ns | 2.90 ns | 1.99 ns | 2.76 ns | 2.09 ns |
| Fast code 15 | 8.43 ns | 10.01 ns | 7.05 ns | 9.45 ns | 7.50 ns |
| Least slow step | 0.754 ns | 0.791 ns | 0.735 ns | 0.875 ns | 0.650 ns |
| Slow code 15 | 15.1 ns | 16.4 ns | 13.1 ns | 16.1 ns | 14.1 ns |
| Static current | 38.8 uA | 48.8 uA | 42.1 uA | 47.2 uA | 36.2 uA |

Figures from the delay_line bench in the CI run of 69ce87a (schematic). The
delays follow a 10 ns rest before the input edge, as fast mode's low phase gives.
Slow mode's 20 ns low phase, or an idle cycle, charges the trim loads further, so
in use the slow-range delays, and the upper fast codes, are longer than the table
gives. With a 20 ns rest (the same deck run by hand on 3c2ade1 with its second
pulse 10 ns later) slow code 15 is 16.8, 19.6 and 18.9 ns at tt_1v80_27C,
ss_1v62_0C and sf_1v62_85C, and fast code 15 is 8.50, 10.32 and 9.70 ns, while
fast code 4 does not move. In the macro's hand runs of Calibration, slow code 15
took 17.0 to 17.1 ns from wl_en to dl_out at tt_1v80_27C, 19.1 to 19.4 ns at
sf_1v62_85C and at least 20.1 ns at ss_1v62_0C.

The ramp's tail takes a share of the ramp's charge at the start, which carries code
0 most of the way to the trip point, so that with the control's two stages and
the 5 V pull-down on iso the code-0 cut comes 42 to 75 ps before a stored 0
starts to conduct (control bench, rows control_cut0_fast and control_cut0_slow).
The trim loads are nfet gate capacitors of W 2 by L 4.2, one unit a bit weight in
the fast range, and the slow range adds one more unit per bit behind a switch, so
a slow step is about two fast steps at the same ramp current. The delay is
monotonic at every corner. The bias is set by a poly resistor into a
diode-connected nfet, so it needs no start-up circuit, and settles within
14.7 ns of the supply.

The step is long because one guard step must lift a first pass at the noise
floor to 100 mV where the signal builds slowest. On the control bench's column
with the real word-line path the pair holds at least 103 mV one fast step after
it first holds 2 mV (fs_1v98_0C, where a stored 1 conducts only once the word
line is near 1.9 V), and at least 158 mV one slow step after it.

## Figures

Macro figures are from the schematic with the drawn core3's extracted line
loads, core3's own figures are from its extracted netlist, and the rest say
where they come from. All are printed by the CI run of commit 69ce87a, and the
README gives every read run.

| Figure | tt_1v80_27C | Worst corner | Limit | Source |
|---|---|---|---|---|
| Read access, fast mode, calibrated code | 2.89 ns | 4.26 ns (ss_1v62_0C) | 6 ns | read_fast, schematic |
| Read access, fast mode, last usable code 4 | | 5.75 ns (ss_1v62_0C) | 6 ns | read_fast_last, schematic |
| Read access, slow mode | 3.69 ns | 5.04 ns (ss_1v62_0C) | 15 ns | read_slow, schematic |
| Least bit-line differential at sae, fast mode | 227 mV | 186 mV (fs_1v98_0C) | 100 mV | read_fast, schematic |
| Least bit-line differential at sae, slow mode | 247 mV | 221 mV (sf_1v62_85C) | 100 mV | read_slow, schematic |
| Wrong bits with Cc and Cd x1.5, fast mode | | 0 (ss_1v62_0C) | 0 | read_coupled, schematic |
| Wrong bits over ten mismatch samples | 0 | | 0 | core_mismatch, extracted core3 |
| Codes rejected by the search, every run and sample | 1 | 1 | at least 1 | read runs and core_mismatch |
| Power, fast mode, a read every 20 ns | 0.486 mW | 0.644 mW (ff_1v98_0C) | 0.6 mW at tt | read_fast, schematic |
| Latch offset sigma, 30 samples | 4.9 mV | | 12 mV | latch_offset, schematic |
| Latch regeneration time constant | 44 ps | 57 ps (sf_1v62_85C) | 60 ps | latch_offset, schematic |
| Model's sense time against core3 | 5.1% | 9.8% (ff_1v98_0C) | 15% | model bench, model and extracted |
| Retention at 85 C, read at the calibrated code | 6.49 ms | 1.49 ms (sf_1v62_85C) | 1 ms (stretch) | retention, schematic and model |
| core3 differential at sae 1 ns after the word line | 141 mV | 109 mV (fs_1v98_0C) | 100 mV | core3_sense, extracted |

| Timing, fast mode, control bench | tt_1v80_27C | ss_1v62_0C | ff_1v98_0C |
|---|---|---|---|
| clk to wl_en | 0.16 ns | 0.23 ns | 0.12 ns |
| Code 0's cut before a stored 0 conducts | 61 ps | 73 ps | 45 ps |
| Cut to sae | 140 ps | 213 ps | 107 ps |
| sae to ole | 0.82 ns | 1.37 ns | 0.59 ns |
| sae to sae_b skew | 33 ps | 40 ps | 21 ps |

Figures from the control bench in the CI run of 69ce87a (schematic, estimated
line loads). ole waits for pend, which every latch holds low until one of its
nodes is near ground, and the weak pull-up that lets pend mark that point sets
most of the time from sae to ole.

## Current

| Macro current, VDD + VPP + VHALF | Clock running, en low | Clock stopped |
|---|---|---|
| tt_1v80_27C | 37.9 uA | 27.7 uA |
| ss_1v62_0C | 28.8 uA | 20.4 uA |
| ff_1v98_0C | 49.5 uA | 37.4 uA |
| sf_1v62_85C | 33.0 uA | 24.0 uA |
| fs_1v98_0C | 43.5 uA | 31.5 uA |

Idle currents are from the idle bench in the CI run of 69ce87a (schematic,
taken from a transient). Nearly all of it is the delay line's bias, which runs
all the time so that the first access after idle needs no settling. In fast mode
with a read every 20 ns the macro draws 0.486 mW at tt_1v80_27C (read_fast),
of which 0.36 mW is VDD, 0.12 mW VPP (word lines and the iso level shifter and
driver) and 0.013 mW the input pins' drivers, which the power figure counts.
Charge pushed back into VHALF is not credited.

## Calibration logic

| Figure | Value | Limit |
|---|---|---|
| Failed checks of the logic bench | 0 of 97 | 0 |
| Unknown output bits after reset (Icarus) | 0 | 0 |
| Violations after detailed routing | 0 | 0 |
| Worst setup slack, slow and fast, 5% derate | 0.139 ns | at least 0 |
| Worst hold slack, slow and fast, 5% derate | 0.173 ns | at least 0 |
| Power at tt_025C_1v80, inputs toggling once in ten cycles | 0.476 mW | |
| Power at tt_025C_1v80, registers holding after ready | 0.216 mW | |

Figures from the logic and flow benches in the CI run of 69ce87a. The logic
bench (benches/logic_tb.sv) runs the calibration logic around the real-number
model in Icarus and checks the search, the guard step, a start above the sense
point, the row rewrite after a failing read, `cal_fail` with a dead array, with
code 15 as the first pass and with the fast range's last code as the first pass
(the part then calibrates in slow mode), a mode change while ready, a reset in
the middle of a search, and the user port before and after `ready`. The flow
(flow/run_flow.sh) is the stock OpenROAD flow on sky130hd at 50 MHz with a 5%
derate, timed at ss_100C_1v60 and ff_n40C_1v95. The fast library stops at
1.95 V, below the macro's 1.98 V. With its registers holding after `ready` the
logic draws 0.22 mW, so macro and logic together come to about 0.70 mW at
tt_1v80_27C, against the specification's 0.6 mW for the macro alone. Gating the
logic's clock after `ready` is the first cut if a system budget needs it.

## Retention

retention_ms is the longest hold after which one cell, aged among fresh
neighbours in the pattern set, still reads correctly at the model's calibrated
code in both modes, with three sigmas of the specification's 12 mV offset limit
(36 mV) held against it. Each cell is first written through the write driver and
then read, so the latch's restore through the isolation devices sets the level
it starts from (retention_write deck). The retention deck then gives the decay of
the stored high and low nodes while each line sits at the rail opposite to its
cell half of every cycle, as reads and writes of other rows leave it, and the
model finds the lowest high level and the highest low level that still read.
The access device of L 1 um leaks about 22 pA at Vgs = 0.

| Corner, 85 C | Restored high / low | Read at the calibrated code | Shared signal above 100 mV |
|---|---|---|---|
| tt_1v80_27C | 1.70 / -0.07 V | 6.49 ms | 6.39 ms |
| ss_1v62_0C | 1.54 / -0.06 V | 7.98 ms | 7.81 ms |
| ff_1v98_0C | 1.91 / -0.09 V | 3.60 ms | 3.09 ms |
| sf_1v62_85C | 1.57 / -0.08 V | 1.49 ms | 1.27 ms |
| fs_1v98_0C | 1.72 / -0.07 V | 12.6 ms | 12.4 ms |

Figures from the retention bench in the CI run of 69ce87a (schematic cell, read
by the model with parameters from the extracted core3). The stretch target of
1 ms at 85 C is met at every corner, with the least at sf_1v62_85C, where the
fast nfet leaks most and the stored 1 is lowest. The low level starts a little
below ground, because the latch's restore pulls the line there through the
isolation device as iso swings back up.

Every row must be read or written at least once every 0.5 ms at temperatures up
to 85 C, which leaves three times the worst corner's retention. The user's port
does this, for example by reading one row every 31 us in turn. At 50 MHz that is
one access in 1,560 cycles, 0.06% of the port, and at about 10 pJ a read
(0.486 mW at a read every 20 ns, tt_1v80_27C) it costs about 0.3 uW.

`make retention-temperature` was last run on the landed cell (L 0.5 um, tree of
aa4ef40), where retention fell about three times every 28 C, and has not been run
on the L 1 um cell.

## Noise

ngspice's devices are silent in transient, so noise is an estimate. The
latch_noise bench breaks the isolated latch's cross-coupling, takes the input
noise of one half from .noise over the regeneration bandwidth 1/(4 tau), with
tau the node capacitance over g_mn + g_mp, and adds the kT/C of both latch nodes
at the cut in quadrature. The read benches step a seeded differential of this
rms onto each latch's nodes at the start of every access.

| Corner | Latch input noise | kT/C, both nodes | Total, rms |
|---|---|---|---|
| tt_1v80_27C | 0.75 mV | 0.65 mV | 0.99 mV |
| ss_1v62_0C | 0.74 mV | 0.64 mV | 0.97 mV |
| ff_1v98_0C | 0.70 mV | 0.62 mV | 0.94 mV |
| sf_1v62_85C | 0.85 mV | 0.73 mV | 1.12 mV |
| fs_1v98_0C | 0.70 mV | 0.62 mV | 0.94 mV |

Figures from the CI run of 69ce87a (schematic, an estimate).

## Bit-line arrangements

The model compared the drawn folded bit-lines with folded lines twisted at
mid-length and with open bit-lines, over the same pattern set, with
`make bitline-study` (sweeps/study.toml) on the tree of aa4ef40, which had the
latch on the lines. That study has not been run on the isolated latch, and it
compares unlike couplings (review finding RL-14, listed in signoff/pending), so
its figures below describe the landed design only. Twisted lines see both lines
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

On the landed design twisting doubled the coupling margin of the drawn array,
while open lines failed at 2 to 3 times the extracted coupling, which is why the
drawn array is folded.

## Drawn core

![core3 as drawn](plots/core3.png)

core3 holds three adjacent pairs with their 48 cells of L 1 um access devices,
six reference cells, precharge, write drivers, and each pair's isolation devices,
latch with its low-threshold pfets and resolved detector, drawn in Magic from the
kit's device generators (layout/core3.tcl). It is DRC and LVS clean and is
extracted for capacitance only. Its middle pair gives Cc, Cd and the line's
capacitance that every read of the full array takes, and each line's resistance
comes from its drawn length, 158 um (bl) and 165 um (blb) of metal2 and metal4
from the latch-end port, 59 and 62 Ohm with the vias (signoff/core3.toml and the
read runs, CI run of 69ce87a).

| core3, extracted | tt_1v80_27C | ss_1v62_0C | ff_1v98_0C | sf_1v62_85C | fs_1v98_0C | Limit |
|---|---|---|---|---|---|---|
| Differential at sae 1 ns after the word line | 141 mV | 149 mV | 155 mV | 138 mV | 109 mV | 100 mV |
| Lean of the three latches | -2.7 to -3.4 mV | -3.2 to -3.5 mV | -3.7 to -3.8 mV | -3.9 to -4.1 mV | -2.1 mV | 10 mV |
| sae to half-rail differential on sl, slb | 0.245 ns | 0.306 ns | 0.178 ns | 0.296 ns | 0.229 ns | 1.3 ns |

The drawn latches lean -2 to -4 mV, against +0.17 mV on the schematic, because
bl takes 0.27 fF from pre_b against 0.18 fF on blb. This is the asymmetric route
that the shields only patch, and it goes with the compact redraw.

## Known limits

- The fast range ends at code 4, because code 5 reads in 6.39 ns at ss_1v62_0C.
  A part whose search ends with `cal_fail` in fast mode runs in slow mode only,
  and slow mode's upper codes are not usable (see Calibration).
- The trim step is long (0.46 to 0.56 ns fast) so that one guard step lifts a
  first pass at the noise floor to 100 mV at fs_1v98_0C. Every nominal run and
  every mismatch sample therefore passes first at code 1 and keeps code 2: the
  search rejects code 0 everywhere, but the calibrated code does not yet move
  with corner, die or coupling.
- ole opens 0.59 to 1.37 ns after sae, while pend's weak pull-up waits for the
  last latch, which takes much of the fast range's access budget.
- The fast-mode power at ff_1v98_0C is 0.644 mW. The specification's 0.6 mW is
  held at tt_1v80_27C (0.486 mW), and the VPP share (0.12 mW at tt) comes from
  the word lines and the iso level shifter and driver.
- The model takes a differential inside three sigmas of the latch's noise as
  wrong, so its first pass is never earlier than the transistors'. Its crosstalk
  terms are not yet compared with the transistors' on a row of their own
  (review findings RL-12 and RL-13, listed in signoff/pending).
