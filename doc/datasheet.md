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
against the delay at the calibrated code by at most 0.65 of a fast step
(sf_1v62_85C, drift bench in the final CI run, schematic), so the one guard
step covers it and no recalibration is needed
when temperature and supplies move within their ranges. A mode change or a reset
recalibrates.

## Delay line

| Range, tt_1v80_27C | Code 0 | Least step | Code 15 |
|---|---|---|---|
| Fast | 0.62 ns | 0.187 ns | 3.90 ns |
| Slow | 0.63 ns | 0.568 ns | 10.05 ns |

Figures from the delay_line bench at tt_1v80_27C (schematic). The delay is
monotonic in code in both ranges at every corner, the least fast step is 0.229 ns
at ss_1v62_0C and 0.160 ns at ff_1v98_0C, and the block draws 20 to 37 uA static
current. Its bias is set by a poly resistor into a diode-connected nfet, so it
needs no start-up circuit, and it settles within 15 ns of the supply.

## Figures

All figures are from the schematic (estimated wire loads, estimated Cc and Cd),
printed by a whole `signoff run signoff/ormsense.toml` while designing. The
README gives every read run.

| Figure | tt_1v80_27C | Worst corner | Limit |
|---|---|---|---|
| Read access, fast mode | 2.96 ns | 4.28 ns (ss_1v62_0C) | 6 ns |
| Read access, slow mode | 3.32 ns | 4.76 ns (ss_1v62_0C) | 15 ns |
| Least bit-line differential at sae, fast mode | 326 mV | 192 mV (ss_1v62_0C) | 100 mV |
| Least bit-line differential at sae, slow mode | 332 mV | 295 mV (sf_1v62_85C) | 100 mV |
| Least differential with Cc and Cd x1.5, fast mode | | 182 mV (ss_1v62_0C) | 100 mV |
| Power, fast mode, a read every 20 ns | 0.388 mW | 0.683 mW (ff_1v98_0C) | 0.6 mW at tt |
| Calibrated code, both modes | 1 | 1 at every corner | |
| Latch offset sigma, 30 samples | 7.7 mV | | 12 mV |
| Retention at 85 C (decay of the stored level only) | 199 ms | 168 ms (sf_1v62_85C) | 1 ms (stretch) |

| Timing, fast mode, from the block benches | tt_1v80_27C | ss_1v62_0C | ff_1v98_0C |
|---|---|---|---|
| clk to wl_en | 0.81 ns | 1.30 ns | 0.60 ns |
| wl_en to word line at 90% of VPP | 0.43 ns | 0.60 ns | 0.33 ns |
| sae to sae_b skew | 19 ps | 26 ps | 11 ps |
| Word line below 0.3 V to sae falling | 0.83 ns | 1.00 ns | 0.53 ns |

The power figure excludes the calibration logic, which is digital in the
transistor benches. Its power will come from the flow's report once the flow is
built.

Noise is not simulated: ngspice's devices are silent in transient. The estimate
is kT/C on a 30 fF bit-line, 0.4 mV rms, against a least differential of 100 mV.
The latch's own input noise from .noise has not been run yet.

## Known limits

- At every corner run, in both modes, code 0 already reads every pattern, so
  the search ends at code 1 and trims nothing. The word line reaches 90% of VPP
  within 0.6 ns of the word-line enable even at ss and the cell shares its charge
  with a time constant near 0.2 ns, while code 0 fires 0.62 ns (tt) to 0.87 ns
  (ss) after the enable, plus the sae drivers. The sense point therefore lies
  before code 0, and the crosstalk margin comes from signal, not from the trim.
- The latch takes 1.33 ns from sae to 90% swing at ss_1v62_0C with about 100 mV
  of input, against 0.9 ns in the access budget, and clk to wl_en is 1.30 ns at
  ss against 0.7 ns. The fast access at ss is still 4.28 ns against 6 ns.
- Cs/(Cs + Cbl) is 0.396 at ff_1v98_0C (cap low), just under the 0.4 target.
