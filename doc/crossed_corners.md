# Crossed corners

The signed-off corners pair slow transistors with low supply and cold, and fast
transistors with high supply. The specification's ranges also allow crossings
that no locked corner holds, so each block's shortest bench was run once at four
more corners, outside CI, with `make crossed` (sweeps/crossed.toml and
sweeps/core3_crossed.toml, which add these corners to the two sign-off
configurations):

| Corner | Process | VDD | Temperature | Resistors and capacitors | VPP |
|---|---|---|---|---|---|
| ss_1v62_85C | ss | 1.62 V | 85 C | high | 3.3 V |
| ss_1v62_0C_rclow | ss | 1.62 V | 0 C | low | 3.3 V |
| ff_1v62_85C | ff | 1.62 V | 85 C | low | 3.6 V |
| ff_1v98_0C_rchigh | ff | 1.98 V | 0 C | high | 3.6 V |

Every figure below is from the schematic, except core3_sense, which runs on the
extracted core3. delay_line, control, drift, out_latch, idle, power_up and
retention were run on commit 40cfb1d, and latch_offset and wordline on commit
8ecb264. column and core3_sense were run again on commit 39b3a6a, after the
precharge pfets were added and drawn. The other benches were not run again
after that change, which moved the default line loads of their decks by about
2 fF.

## Results

Nothing stopped working. Two figures miss their row at a crossed corner, both
listed below and in signoff/pending.

| Bench, figure | ss_1v62_85C | ss_1v62_0C_rclow | ff_1v62_85C | ff_1v98_0C_rchigh | Row |
|---|---|---|---|---|---|
| delay_line, least fast step (ns) | 0.282 | 0.226 | 0.224 | 0.248 | at least 0.16 |
| delay_line, fast code 15 (ns) | 4.94 | 4.12 | 3.88 | 4.29 | at least 3.0 |
| delay_line, non-monotonic steps | 0 | 0 | 0 | 0 | 0 |
| delay_line, static current (uA) | 27.8 | 28.8 | 30.3 | 31.6 | at most 50 |
| delay_line, bias settling (ns) | 15.3 | 13.0 | 13.3 | 12.6 | at most 40 |
| control, code 0 before 20 mV, fast (ns) | 0.138 | 0.138 | 0.120 | 0.030 | at least 0 |
| control, code 0 before 20 mV, slow (ns) | 0.135 | 0.130 | 0.120 | 0.025 | at least 0 |
| control, sae to sae_b skew (ps) | 49.5 | 41.3 | 44.3 | 23.9 | at most 50 |
| control, decode margin (ns) | 9.58 | 9.55 | 9.70 | 9.77 | at least 0 |
| drift, steps | 0.46 | 0.52 | 0.10 | 0.15 | at most 1 |
| column, writes lost over a resolved latch | 0 | 0 | 0 | 0 | 0 |
| column, lean (mV) | 0.24 | 0.20 | 2.38 | -1.25 | within 10 |
| out_latch, wrong outputs | 0 | 0 | 0 | 0 | 0 |
| out_latch, ole to dout (ns) | 0.420 | 0.465 | 0.266 | 0.192 | at most 0.6 |
| out_latch, receiver current at VHALF (nA) | 0.74 | 0.01 | **22.2** | 0.75 | at most 10 |
| idle, clock running (uA) | 27.6 | 33.2 | 38.2 | 38.4 | at most 70 |
| idle, clock stopped (uA) | 20.4 | 26.3 | 30.2 | 28.8 | at most 55 |
| power_up, highest word line (V) | 0.172 | 0.196 | 0.139 | 0.165 | at most 0.3 |
| wordline, rise to 90% of VPP (ns) | 0.642 | 0.605 | 0.499 | 0.332 | at most 1.5 |
| wordline, unselected excursion (mV) | 0.8 | 0.8 | 1.3 | 1.5 | at most 300 |
| latch_offset, sigma of 30 samples (mV) | 7.59 | 8.52 | 7.22 | 7.52 | at most 12 |
| core3_sense, bl_diff (mV, extracted) | 182.8 | 145.5 | 141.6 | 234.8 | at least 100 |
| core3_sense, worst lean (mV, extracted) | 3.42 | 5.46 | 5.18 | 3.25 | within 10 |
| core3_sense, slowest sense time (ns, extracted) | 0.867 | 1.275 | 0.741 | 0.403 | at most 1.3 |
| retention at 85 C (ms) | 2.94 | 1.95 | **0.24** | **0.43** | at least 1 (stretch) |

The precharge pfets slowed core3's latch at ss_1v62_0C_rclow from 1.18 to
1.28 ns against the 1.3 ns row, because the pair now starts each read at VHALF
rather than up to 70 mV above it, which gave the latch nfets more gate drive.

## Misses

**Receiver current at ff_1v62_85C.** The output receivers drew 22 nA with both
lines at VHALF, and 62 nA with q at 0, against the 10 nA of the project row
out_latch_receiver_current, which held at every signed-off corner (at most
0.77 nA). It was subthreshold leakage of the minimum-length pfet_01v8 devices of
the latch and its pin buffer: in the kit's ff model at 85 C such a pfet leaks
about 30 times more than at sf. The latch now has high-threshold pfets, with the
latch pfets and the last pin-driver pfet widened to keep the slow edge
(doc/attempts/crossed_out_latch_leakage.md, attempt 3). On the tree of 64f77da
the out_latch bench gives 0.152 nA holding 1 and 0.140 nA holding 0 at
ff_1v62_85C, and 0.484 ns from ole to dout at ss_1v62_0C (schematic, `signoff
sim` while designing). The other out_latch figures above are from before the
change.

**Retention at the fast-nfet corners.** As at the signed-off corners with a fast
nfet, a stored 1 leaks through its access device while its line sits at 0 V, so
retention under the worst pattern is below 1 ms. The row is a stretch row and
gates nothing. It stays listed as retention_stretch, with the trial fix in
doc/failures.md.

Thin margins worth watching: the sense skew at ss_1v62_85C is 49.5 ps against
50 ps, and code 0 leads the 20 mV point by only 25 to 30 ps at
ff_1v98_0C_rchigh, where the high-resistance corner lowers the delay line's bias
current and so delays code 0.
