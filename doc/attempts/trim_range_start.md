# Attempts: a code 0 that the offset can fail

For the search to trim, the latch must be able to read wrong at code 0 of both
ranges, through its own offset or through crosstalk, and right a step or two
later. Our latch sits directly on the 43 fF lines with the cell still
attached, and three attempts show that with this latch no code 0 inside the
access can fail on an offset of two or three sigma. The item stays in
signoff/pending as trim_range_start, unmet, with the best figure below.

## Best figure

Code 0 fires at least 57 ps (ff_1v98_0C) before the pair holds 20 mV, from the
control bench's rows control_code0_fast and control_code0_slow at the five
corners in the CI run of 07c9877 (schematic). An offset of 15 or 25 mV only decides the read when sae
fires at least 0.71 ns before the 20 mV point at tt_1v80_27C, and never within
0.7 ns of it at ss_1v62_0C (attempt 2). Every read run and all ten core3
mismatch samples pass code 0 and calibrate to code 1, with bl_diff at code 1 of
at least 141 mV (fast, fs_1v98_0C) and 185 mV (core3 mismatch samples,
extracted), in the CI runs of 39b3a6a and b772d06.

## Attempt 1: code 0 before the 20 mV point

The first cut started the delay line from wl_en through kit cells, and code 0
came 0.5 ns after a complete signal at tt_1v80_27C. The hand-written control
now sets the sense latch straight from the delay line, the delay line starts
from a light copy of the wl_en inverter, and the ramp's tail takes a share of
its charge at the start, so code 0 is 0.16 to 0.33 ns from wl_en. It fires 57
to 92 ps before the pair holds 20 mV at ff, tt and ss (rows control_code0_fast
and control_code0_slow).

Result: every read run and every mismatch sample still passed code 0. The
waveform in doc/failures.md shows why for a nominal bench: both lines fall
together through the latch's nfets, and the cell's late charge tips the latch.
The mismatch samples passed as well, which the next attempt explains.

## Attempt 2: how early must sae fire for the offset to win?

The sense-lead sweep (sweeps/sense_lead.py, in the tree up to 272f028) read a stored 0 on one column of the
drawn pair's loads, with a voltage source of 15 or 25 mV in series with one
latch nfet's gate so that the latch favours a 1. The word line starts at 5 ns
through 200 Ohm, and sae fires from 0.6 ns before to 0.3 ns after that. The
table gives the latest sae at which the offset still decided the read, as a
time before the signal's 20 mV point (schematic, on the circuits of 39b3a6a).

| Latch | Corner | 15 mV offset | 25 mV offset |
|---|---|---|---|
| As drawn | tt_1v80_27C | 0.71 ns before | 0.71 ns before |
| As drawn | ss_1v62_0C | never (tried up to 0.70 ns before) | never |

An offset wins only if the latch has built most of a swing before the word
line opens. Once the cell conducts, its 23 fF against the line's 43 fF of wire and
the devices on it (a transfer ratio near 0.3) pours in more charge than a half-resolved latch can hold
against, and the read comes out right. At ss the latch is slower still, so the
cell overrides it even from 0.7 ns ahead. clk to wl_en is 0.14 ns at tt and
0.21 ns at ss and the word line needs another 0.2 ns to reach the cell's
threshold, so a code 0 that fires 0.7 ns before the signal would have to fire
before the clock edge that starts the access. No start point of the delay line
can give that.

## Attempt 3: a stronger or an isolated latch

The same sweep was run with two latch variants, in the sweep's decks only.

| Latch | Corner | Latest sae at which the offset won |
|---|---|---|
| Every device doubled | tt_1v80_27C | 0.50 ns before the 20 mV point (15 mV), 0.30 ns (25 mV) |
| Every device doubled | ss_1v62_0C | never |
| Behind 1 um low-threshold pass gates, cut 50 ps before sae | tt_1v80_27C | 0.01 ns before the 20 mV point (both offsets) |
| Behind pass gates | ss_1v62_0C | never |

Doubling the latch moves the point by 0.2 ns and still leaves it before wl_en.
A latch cut off from its lines decides on whatever it holds when sae fires, so
at tt it has a true sense point at the signal's 20 mV, and an early code would
fail on offset as the search expects. At ss the sweep's cut-off latch did not
resolve in its 0.6 ns before the pass gates reopened, and the line then won.
Making it work needs its own timing, restore through the pass gates (which
pass only VDD less a threshold) and a new core3 drawing, so it is the path for
a later revision and is not taken here.

## Where this leaves the search

With the latch on the lines, the search cannot reject a code for offset or
crosstalk in any bench we can build, so it calibrates to code 1 everywhere and
the guard comes from the first step's extra load, which puts code 1 after the
latest 100 mV point. The signed bl_diff rows at the calibrated code (at least
100 mV at every corner, and on core3 in every mismatch sample) are what hold
the read. The product's own concern, a latch flipped near its trip point by
neighbours swinging the other way, cannot arise in this latch while the cell
is attached, and that is recorded as finding RV-8 in doc/design_review.rst.

## Resolved by the isolated latch

The three attempts above were made on the latch that sat on its lines, and
`make sense-lead` (sweeps/sense_lead.py, in the tree up to 272f028) was the study
behind attempt 2. Both went with that latch. The revision isolates the latch at
the cut, and its code 0 cuts 42 to 75 ps before a stored 0 starts to conduct
(control_cut0_fast and control_cut0_slow). In the CI run of 69ce87a every read run
at every corner, read_coupled, and all ten core3 mismatch samples fail code 0 and
first pass at code 1 (failed_codes_fast, failed_codes_slow, failed_codes_coupled
and failed_codes_mismatch, at least 1), so the item is no longer pending.
