# ormsense datasheet

ormsense is a 16-word by 8-bit 1T1C DRAM macro on sky130A. A row is one word and
every access reads or writes a whole row. The read is destructive and the sense
amplifiers restore the row before its word line closes. Sense enable is timed by
a trimmed delay line whose code is found at start-up by the calibration logic.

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
logic owns the core's inputs.

## Access cycle

A read starts when `clk` rises with `en` high and `we` low. The core's input
latches are open while `clk` is low and hold through the high phase, so the row,
the write data and `we` settle during the low phase and the word-line enable is
simply `clk` gated by the latched `en`. It rises 0.14 ns after `clk` at tt and
0.21 ns at ss. The selected word line and a dummy word line rise to VPP. The
dummy word line opens a reference cell on the other line of the pair, whose
storage node was reset to VHALF during precharge, so both lines carry the same
load and see the same word-line coupling. The delay line starts from a light
copy of the word-line enable's driver, so it starts with the word-line path.
When it times out, `sae` rises and `sae_b` falls together, the latch resolves
and restores the row, and about 0.8 ns later (tt) the output latch enable `ole`
opens the gated receivers and passes the data to `dout`. When `clk` falls the
word line closes first, `sae` is held about 0.8 ns longer (tt) so the row is
restored, and then the pair is equalized to VHALF.

A write is the same cycle with the write driver on from the latched `din`, so
the bit-lines are at the rails before the word line opens. The write driver is
strong enough to flip a latch that has already resolved, so a write lands even at
a trim code where sae fires early.

Inputs must be stable from a setup time before the rising edge of `clk` until
after it. Changes during the high phase are ignored until `clk` falls. The
calibration logic launches its own accesses at the falling edge, half a cycle
ahead.

## Calibration

After reset release the logic waits 2 cycles for the delay-line bias (it settles
within 15.3 ns at every corner and crossed corner run), then writes the pattern
set. Row r holds word
k = r >> 1, and bit i of word k is bit (i mod 3) of k, so each word sits on an
even and an odd row and words k and 7 − k are complements:

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| word | 0x00 | 0x49 | 0x92 | 0xDB | 0x24 | 0x6D | 0xB6 | 0xFF |

Starting at `start_code`, it reads rows 0 to 15 and compares each with its word.
At the first wrong word it rewrites that row alone (the failed read wrote the
wrong data back), steps the code up and starts the pass again. The first code
that passes a whole pass, plus one guard step, becomes `cal_code`, and `ready`
rises. If code 15 fails, or is the first to pass, the logic stays at code 15 with
`cal_fail` and `ready` both set, so the part can still be used at its slowest
sense timing.

A change of `mode` while `ready` is high reruns the whole calibration. This
overwrites the whole array with the pattern set, so user data is lost. Refresh is
the user's job: every row must be read within the retention time.

The trim is set at one temperature and supply, and the part is used over others.
The drift bench calibrates at one end of the ranges (0 C, 1.62 V, VPP 3.3 V) and
reads at the other (85 C, 1.98 V, VPP 3.6 V), both ways. The sense point moves
against the delay at the calibrated code by at most 0.64 of a fast step
(sf_1v62_85C, drift bench in the final CI run, schematic), so the one guard
step covers it and no recalibration is needed
when temperature and supplies move within their ranges. A mode change or a reset
recalibrates.

## Delay line

| Range, tt_1v80_27C | Code 0 | Least step | Code 15 |
|---|---|---|---|
| Fast | 0.22 ns | 0.236 ns | 4.09 ns |
| Slow | 0.22 ns | 0.593 ns | 10.24 ns |

Figures from the delay_line bench at tt_1v80_27C in the CI run of commit
b772d06 (schematic), measured from the delay line's input. Both ranges run the
same ramp current, and the slow range adds twice each trim load behind a switch,
so code 0 is the same in both. Codes 1 to 15 also carry one extra load, so the
step from code 0 to code 1 is about 1.7 fast steps longer than the others, to
keep code 1 after the signal when a balanced latch passes code 0. The delay is
monotonic in code in both ranges at every corner, the least fast step is 0.236 ns at tt_1v80_27C,
and the block draws 24 to 37 uA static current. Its bias is set by a poly resistor
into a diode-connected nfet, so it needs no start-up circuit, and it settles
within 14.6 ns of the supply at every corner.

## Figures

All macro figures are from the schematic with the drawn core3's extracted line
loads, printed by the CI run of commit b772d06. The README gives every read run.

| Figure | tt_1v80_27C | Worst corner | Limit |
|---|---|---|---|
| Read access, fast mode | 2.00 ns | 2.82 ns (ss_1v62_0C) | 6 ns |
| Read access, slow mode | 2.25 ns | 3.06 ns (ss_1v62_0C) | 15 ns |
| Least bit-line differential at sae, fast mode | 179 mV | 141 mV (fs_1v98_0C) | 100 mV |
| Least bit-line differential at sae, slow mode | 209 mV | 194 mV (sf_1v62_85C) | 100 mV |
| Least differential with Cc and Cd x1.5, fast mode | | 184 mV (ss_1v62_0C), read correctly | correct reads |
| Power, fast mode, a read every 20 ns | 0.326 mW | 0.411 mW (ff_1v98_0C) | 0.6 mW at tt |
| Calibrated code, both modes | 1 | 1 over every run | |
| Latch offset sigma, 30 samples | 7.7 mV | | 12 mV |
| Retention at 85 C, worst pattern | 0.93 ms | 0.11 ms (sf_1v62_85C) | 1 ms (stretch) |

| Timing, fast mode, control bench | tt_1v80_27C | ss_1v62_0C | ff_1v98_0C |
|---|---|---|---|
| clk to wl_en | 0.14 ns | 0.21 ns | 0.11 ns |
| Code 0's sae before the pair holds 20 mV | 73 ps | 94 ps | 58 ps |
| sae to sae_b skew | 36 ps | 43 ps | 24 ps |
| Word line below 0.3 V to sae falling | 0.77 ns | 1.22 ns | 0.54 ns |

clk to wl_en and the sae hold are from the control bench runs while designing
(schematic, estimated line loads); the other two lines are from the CI run.

| Standby, CI run | Clock running, en low | Clock stopped |
|---|---|---|
| tt_1v80_27C | 37.9 uA | 27.7 uA |
| ss_1v62_0C | 28.8 uA | 20.4 uA |
| ff_1v98_0C | 49.5 uA | 37.4 uA |
| sf_1v62_85C | 33.0 uA | 24.0 uA |
| fs_1v98_0C | 43.5 uA | 31.5 uA |

Both are the sum of the VDD, VPP and VHALF currents, taken from a transient.
Nearly all of it is the delay line's bias, which runs all the time so that the
first access after idle needs no settling.

The power figure excludes the calibration logic, which is digital in the
transistor benches. Its power will come from the flow's report once the flow is
built.

Noise is not simulated: ngspice's devices are silent in transient. The estimate
is kT/C on a 50 fF bit-line, 0.3 mV rms, against a least differential of 100 mV.
The latch's own input noise from .noise has not been run yet.

## Known limits

- Every read run and every mismatch sample passes its search at code 0 and
  calibrates to code 1, so the search rejects no code. The latch sits on the
  lines with the cell attached, and the cell's charge overrides a latch that
  has only started to resolve, so an offset decides a read only when sae fires
  0.71 ns or more before the pair holds 20 mV (tt_1v80_27C, `make sense-lead`,
  schematic), which is before the access starts. Code 1 is placed late enough
  that the differential there is at least 100 mV, with the least margin at
  fs_1v98_0C (141 mV). doc/attempts/trim_range_start.md gives the three
  attempts, and doc/failures.md the waveform.
- At ss_1v62_0C the pair's lines equalize 50 to 90 mV above VHALF after a read
  and both rise before sae, which costs the slowest stored 1 about half its
  signal. The cause is not found yet.
- Retention under the worst pattern (each line at the opposite rail half of
  every cycle) is 0.11 to 7.48 ms at 85 C, below the 1 ms stretch target at the
  corners with a fast nfet. A refresh must reach every row within that time.
- The drawn line is 43 fF of wire to ground, against 35 fF planned for the whole
  line, so Cs/(Cs + Cbl) is near 0.3, not 0.4.
- The latch takes up to 1.14 ns from sae to a half-rail differential at
  ss_1v62_0C on the drawn core3 (CI run of b772d06, extracted), against 0.9 ns
  to full swing in the access budget. The fast access at ss is still 2.82 ns
  against 6 ns.
