# Attempts: output latch current at ff_1v62_85C

Each bit's output latch (spice/out_latch.spice) holds the read data on q and
dout while ole is low and the lines sit at VHALF. The project row
out_latch_receiver_current holds its supply current in that state to 10 nA. At
the crossed corner ff_1v62_85C it drew 22.2 nA. All three attempts below meet
the row there, in both held states. The third was adopted (see the end).

Every figure here is from the schematic, on the circuits of aa4ef40. Bench
figures come from `signoff sim signoff/ormsense.toml out_latch` (or
`sweeps/crossed.toml` for the crossed corners) run in a trial copy of the tree
for each attempt. Figures for the held 0 come from an operating point of the
latch alone, with both lines at VHALF through 1 kOhm, ole at 0 V and the state
set by a nodeset. For the held 1 that set-up gives the bench's own figure
(22.24 nA at ff_1v62_85C and 0.746 nA at ff_1v98_0C in both).

## Where the current goes

The current does not come from the nfets. An operating point of single
devices of 0.84 um at Vgs = 0 and full Vds shows that the kit's fast pfet_01v8
at the minimum length of 0.15 um leaks 19.5 nA at 85 C, fourteen times as much
as at 0.18 um and seven hundred times as much as the nfet. The sf section's
pfet at the same length and temperature leaks thirty times less, which is why
the locked 85 C corner (sf_1v62_85C, slow pfet) never showed it.

| Device, W 0.84 um | Off at ff_1v62_85C (nA) | Off at sf_1v62_85C (nA) | On at ss_1v62_0C (uA) |
|---|---|---|---|
| nfet_01v8, L 0.15 | 0.027 | 0.024 | 275 |
| pfet_01v8, L 0.15 | 19.5 | 0.67 | 92.1 |
| pfet_01v8, L 0.18 | 1.36 | 0.027 | 68.1 |
| pfet_01v8, L 0.20 | 0.122 | 0.005 | 57.9 |
| pfet_01v8, L 0.25 | 0.005 | 0.002 | 44.2 |
| pfet_01v8, two of L 0.15 in series | 0.95 | 0.026 | 40.1 |
| pfet_01v8_hvt, L 0.15 | 0.042 | 0.003 | 59.8 |

With q at 1 the off pfets are the latch pfet on qb (0.42 um) and the first
pin-buffer pfet (0.84 um), and they carry nearly all of the 22 nA. With q at 0
the off pfets are the other latch pfet, the q inverter's (0.84 um) and the pin
driver's (1.68 um), and the latch draws nearly three times as much. The bench
measures its window after a read of 1, so the row as run sees only the smaller
of the two.

| Held state, as drawn | ff_1v62_85C | sf_1v62_85C | ff_1v98_0C | ss_1v62_0C |
|---|---|---|---|---|
| q at 1, the bench's window (nA) | 22.2 | 0.77 | 0.75 | 0.012 |
| q at 0, operating point (nA) | 62.2 | 2.28 | 2.31 | 0.014 |

Every attempt therefore changes the five pfets and leaves the nfets as they
are. Stacking was not tried in the latch, because two pfets of L 0.15 in
series still leak 0.95 nA and carry less current than one of L 0.25.

## Best figure

Attempt 3 draws 0.152 nA with q at 1 (bench) and 0.140 nA with q at 0 at
ff_1v62_85C, and ole_to_dout is 0.484 ns at ss_1v62_0C against 0.452 ns as
drawn and the row's 0.6 ns.

## Attempt 1: pfets of L 0.18 um

Every pfet was lengthened from 0.15 to 0.18 um with its width kept, which is
the smallest change that takes the pfet off the leaking edge of the model. It
meets the row, at 2.8 nA in the worse state. The slow edge is dout rising,
where both the latch pfet pulling qt up and the pin driver pulling dout up are
now weaker, and it moved from 0.452 to 0.517 ns at ss_1v62_0C.

## Attempt 2: high-threshold pfets

Every pfet was changed to pfet_01v8_hvt at the same size. The current falls to
about 0.13 nA in both states, against 22 and 62 nA as drawn. The hvt pfet
carries 35% less current at ss_1v62_0C, and ole_to_dout grew to 0.550 ns,
within the row by only 50 ps.

## Attempt 3: high-threshold pfets, resized

The hvt pfets of attempt 2 were resized on the slow edge. At ss_1v62_0C that
edge spent 182 ps from qb to qt (latch pfet) and 100 ps from dout_b to dout (pin
driver) as drawn, and 237 and 139 ps with the hvt pfets. The latch pfets went
from 0.42 to 0.63 um and the pin driver's from 1.68 to 2.52 um. The latch
stays ratioed, because at fs_1v98_0C, with the latch node at mid-supply, the
two 0.84 um nfets of a receiver still carry 2.5 times the current of a 0.63 um
hvt pfet (2.9 times against the 0.42 um pfet as drawn), and the bench read
every bit right at all five corners. The q inverter and the first pin-buffer
stage stay at 0.84 um, so qb and qt still see equal loads.

A second sizing that also widened those two pfets to 1.26 um, to win back the
falling edges, loaded qt and qb more and gave 0.512 ns at ss_1v62_0C, so it was
not kept.

## Figures of the three attempts

| Figure | Corner | As drawn | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| Current, q at 1 (nA) | ff_1v62_85C | 22.2 | 1.90 | 0.135 | 0.152 |
| Current, q at 0 (nA, operating point) | ff_1v62_85C | 62.2 | 2.82 | 0.126 | 0.140 |
| Current, q at 1 (nA) | ff_1v98_0C | 0.746 | 0.034 | 0.024 | 0.022 |
| Current, q at 0 (nA, operating point) | ff_1v98_0C | 2.31 | 0.037 | 0.028 | 0.025 |
| Current, q at 1 (nA) | sf_1v62_85C | 0.773 | 0.119 | 0.090 | 0.090 |
| ole_to_dout (ns) | ss_1v62_0C | 0.452 | 0.517 | 0.550 | 0.484 |
| ole_to_dout (ns) | ss_1v62_0C_rclow | 0.488 | | | 0.524 |
| ole_to_dout (ns) | ss_1v62_85C | 0.421 | | | 0.447 |
| ole_to_dout (ns) | sf_1v62_85C | 0.337 | 0.392 | 0.411 | 0.347 |
| ole_to_dout (ns) | tt_1v80_27C | 0.271 | 0.313 | 0.317 | 0.279 |
| ole_to_dout (ns) | ff_1v62_85C | 0.266 | 0.307 | 0.316 | 0.286 |
| ole_to_dout (ns) | fs_1v98_0C | 0.230 | 0.261 | 0.257 | 0.235 |
| ole_to_dout (ns) | ff_1v98_0C | 0.192 | 0.218 | 0.224 | 0.199 |
| ole to q rising (ps) | ss_1v62_0C | 197 | 222 | 228 | 251 |
| ole to q falling (ps) | ss_1v62_0C | 354 | 393 | 420 | 369 |
| ole to dout falling (ps) | ss_1v62_0C | 254 | 283 | 279 | 326 |

out_errors was 0 in every run of the table. The q and falling-dout times are
from the bench's own ss_1v62_0C deck, run again with extra measures.

## Cost elsewhere

The lines still drive only the receivers' nfets and ole still gates only
those, so the loads of bl, blb and ole, and with them every sense and lean
figure, are unchanged. What moves is the output side. In attempt 3 at
ss_1v62_0C the rising dout, the slower edge, comes 32 ps later and the falling
one 72 ps later (0.326 ns), which the read runs will show in their access time,
and q reaches the calibration logic up to 54 ps later. The read runs, the
control bench and the idle bench all carry output latches and were not run
again here. Attempt 3 adds 1.26 um of pfet width to each latch, and an hvt
implant over its pfets.

## What adopting attempt 3 takes

The five pfet lines of spice/out_latch.spice change as above, with the comment
on the latch's ratio at fs_1v98_0C. No drawing holds the output latch today
(core3 draws the cells, the precharge and the sense latch), so no layout
changes now, and the output latch's drawing will need the hvt implant over its
pfets. The out_latch bench should hold a 0 as well as a 1 in its current
window, because the held 0 is the larger current. The rows to run again are
out_latch at the five corners and at ff_1v62_85C, control, idle, read_fast,
read_slow, read_coupled, core_mismatch and model. Other blocks use pfet_01v8 at
0.15 um too (control, delay line, precharge, word-line driver and sense
latch), and their leakage at ff_1v62_85C is part of the idle figures at that
corner.

## Adopted

Attempt 3 was adopted in 64f77da, and the out_latch bench now takes its current
holding 1 and holding 0. The row is met at ff_1v62_85C (0.152 nA, `signoff sim`
of sweeps/crossed.toml while designing, schematic) and at every signed-off
corner in the CI run that the README names.
