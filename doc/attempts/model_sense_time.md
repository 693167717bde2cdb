# Attempts: the model's sense time against core3

The model bench writes all ones into rows 0 and 1 of the extracted core3, reads
both rows with sae 1.1 ns after the word line, and times the middle pair from
sae to a half-rail differential. Row 0 holds a high level on bl and row 1 holds
0 V on blb, so both cell levels are read with both neighbours swinging the
other way. The model reads the same rows with sae placed the same distance
after its own word line, and model.sense_error_pct is the worse of the two
relative differences. The specification's limit is 15 %. The third attempt
meets it at all five corners.

## Best figure

Runs of `signoff sim signoff/ormsense.toml model --corner NAME` on the working
tree after attempt 3, one corner at a time. The transistor columns are the
extracted core3, the others are the model.

| Corner | sense_error_pct | Transistor ns, row 0 / row 1 | Model ns | Transistor mV at sae | Model mV at sae |
|---|---|---|---|---|---|
| tt_1v80_27C | 0.63 | 0.503 / 0.530 | 0.502 / 0.527 | 238 / 266 | 234 / 242 |
| ss_1v62_0C | 3.85 | 0.725 / 0.973 | 0.697 / 0.986 | 236 / 261 | 237 / 244 |
| ff_1v98_0C | 5.94 | 0.375 / 0.378 | 0.357 / 0.355 | 241 / 266 | 232 / 239 |
| sf_1v62_85C | 3.24 | 0.654 / 0.693 | 0.667 / 0.716 | 216 / 244 | 212 / 220 |
| fs_1v98_0C | 0.74 | 0.403 / 0.401 | 0.406 / 0.399 | 246 / 296 | 245 / 263 |

The model still gives a stored 0 about 25 mV less signal than core3 and the
column block do (242 against 266 mV at tt_1v80_27C). It takes the cell's
capacitance from a small-signal analysis at VHALF. A stored 0 swings the cell
node from 0 V, where the access device's junction holds more charge, which is
a likely cause that has not been checked. It costs a stored 0 at most 2 % of
sense time at every corner, and it errs on the safe side for the calibration.

## Attempt 1: the first cut

G_N and G_P came from a latch held at VHALF, and the switch term from a latch on
a buf_4 that drove eight latches. Figures from the first cut's runs of the
model bench (extracted core3 and model), tt_1v80_27C repeated here with the same
result:

| Corner | sense_error_pct |
|---|---|
| tt_1v80_27C | 14.6 |
| ss_1v62_0C | 32.1 |
| ff_1v98_0C | 21.4 |
| sf_1v62_85C | 21.5 |
| fs_1v98_0C | 12.5 |

Result: three corners missed (ss, ff and sf). The stored 1 reached sae with 40 to 45 mV less
than the model predicted, and at ss_1v62_0C the model read a stored 0 in
0.65 ns against 0.95 ns on transistors.

## Attempt 2: din in precharge, conductances at the common mode

The waveforms of the tt_1v80_27C read showed where the stored 1 went. din fell
as the first read started, together with pre, and the write driver's inverters
coupled it onto the lines through the off write gates, so the pair sat 60 mV
toward 0 before the word line rose. The macro's input latches are open only
while clk is low, so din can change only while the pair is precharged, and the
calibration logic holds it through its reads anyway. The bench now changes din
in the middle of the precharge before the first read. The read also now loads
sae and sae_b with five more latches' switches, so that the switch block and
core3 see the same eight latches on the same kit buffer.

The model got one pair of conductances for a rising cell line and one for a
falling one, each taken with held lines at the common mode that a latch on two
line loads passes through halfway through its regeneration.

Result: the stored 1 at sae agreed (238 mV on transistors, 234 mV in the model,
tt_1v80_27C), and sense_error_pct was 7.35 at tt_1v80_27C. At ss_1v62_0C it was
34.7, because the model read the stored 0 in 1.31 ns against 0.97 ns. The
derivative at the common mode undervalues a latch whose lines are already
0.25 V apart, since each nfet sees its gate at the other line and not at the
mean. The other three corners were not run.

## Attempt 3: conductances along the whole signal

Each half's conductance is now its differential current over the line
difference, with held lines at the two levels that the regenerating latch
block passes through, sampled at four evenly spaced times of its regeneration
and averaged. That is the rate at which each half widens that pair, and the mean
over time is the rate that the pair keeps. The block is a latch on two
line-sized capacitors driven through the same sae loads, with no cell, no
neighbour and no core3 parasitics, and its own regeneration time is only
printed. Nothing is fitted to the core3 sense time.

Result: every corner within 6 %, in the table above.

## CPU

The same runs, with user time of `signoff sim` and three other helpers' runs on
the eight cores (load average 3 to 3.5):

| Corner | Parameter extraction, s | Children of the bench, s | signoff sim user, s |
|---|---|---|---|
| tt_1v80_27C | 17.9 | 30.9 | 38.8 |
| ss_1v62_0C | 14.3 | 26.0 | 33.2 |
| ff_1v98_0C | 17.3 | 30.7 | 36.9 |
| sf_1v62_85C | 12.5 | 24.3 | 30.8 |
| fs_1v98_0C | 15.2 | 26.5 | 33.2 |

The first cut took 38 to 50 s of extraction and 143 to 171 s in all. The
core3 read went from about 100 s to 12 s: one write cycle opens rows 0 and 1
together (36 ns against 50 ns), the maximum step is 1 ns, idle word lines keep
only their inverter's pull-down, and KLU alone took the read from 32 to 12 s
with the same figures. KLU also halved the line deck. The timing deck writes
the two levels into two columns in one cycle and reads both in the next, so
four 20 ns cycles became 27 ns. The core3 read at a 1 ns maximum step is within
0.5 % of its figures at 100 ps, and the timing deck's figures did not move
between 300 ps and 1 ns. The delay deck stays at 250 ps, because 300 ps already
moved one code by 15 ps. It rests each range for its own mode's low phase,
because the first cut's 10 ns rest had left slow codes up to 0.22 ns short
(code 15 at tt_1v80_27C). A read run gets the model's code from
model_params.model_choice, which runs the four block decks and one calibration
sweep.
