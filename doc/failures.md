# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures
are from schematic simulations at the corner named.

## Delay line

**Low fast-range codes collapsed, one step not positive.** The first current
units were 6 um by 1 um, and their tail capacitance at VSS took its charge from
the small ramp node, which dropped below the trip point at once. Small units
(2.25 um by 0.25 um) and a fixed base load in the fast range fixed it.

**Low codes 15 to 30% short.** The trim loads were switched in by standard
transmission gates, which body effect left weak around 1.2 V, so the loads lagged
the ramp and the delay grew faster than linearly with code. With ideal switches
in a trial deck the delay was linear, which pinned the cause. Low-threshold gates
with wider nfet halves fixed it.

**Second access 4% short at ss.** A 1 um precharge pfet brought the ramp back only
to 1.58 V within the 10 ns precharge phase. A 4 um device now restores it fully
and the first and second accesses match.

**Bias slow to start.** 2 pF of decoupling on the bias node behind 54 kOhm took
over 100 ns to charge, because the diode is off while the node charges through
the resistor. 0.4 pF settles in 15 ns and still holds the kick of the ramp's
tail to a few millivolts.

**Bench figures from inner measures.** Measures in the control block echoed
`name = value` lines that sign-off took as figures. They are now sent to
/dev/null, and only the bench's own figures are printed.

**Retention deck.** A measure at the exact stop time failed, so the transient
runs past it. ngspice's default junction leak conductance leaked picoamperes,
far more than the cell does, so the deck lowers it to 1e-18 S.

## Column

**Offset too large.** The first latch (nfet pair W 2 um, L 0.3 um) had 10.3 mV
offset sigma at tt. L 0.5 um brought it to 7.7 mV.

**Latch slow at ss.** The pfet side limited a stored-0 read to 1.5 ns at
ss_1v62_0C, and with about 100 mV at sae the latch took 1.97 ns to full swing.
A larger pfet pair and switch, and low-threshold devices in the nfet pair,
brought it to 1.33 ns with the offset unchanged. This is still above the 0.9 ns
of the access budget (see the datasheet).

**Latch leaned from the reference reset.** The reset device's channel charge
left the reference cell 9 mV low at tt and 14 mV low at ff, so the column leaned
by −6.6 mV at tt and −8.8 mV at ff. A half-size dummy device on pre_b takes the
charge back and the lean is now within ±1.8 mV at every corner.

**Output receivers drew current at VHALF.** A plain kit inverter on each line
conducts with its input at VDD/2, 4.2 uA at tt and 18.4 uA at ff for each of
sixteen. Each line now drives one nfet at the foot of a stack whose series nfet
is gated by ole, feeding a ratioed latch, so the receivers draw under 1 nA at
VHALF and the 46-transistor kit-cell latch became 14 transistors.

**No-signal cell not at VHALF in the bench.** Setting the cell through its own
word line left it 20 mV low from feedthrough. The column bench now sets it with
an initial condition.

**Write bench aborted instead of counting.** With a weak write driver the bench
stopped on its precondition rather than reporting the lost write, and at ss the
latch had not resolved when the check ran. The bench now checks the old data only
before the write, requires only a resolved latch when the write starts, and
brings the write data 1.5 ns after sae.

**ngspice deck traps.** `meas ... find v(bl,blb)` is refused, so a `let`
difference is measured. Comparisons in `let` must use `lt` and `gt`, because `<`
and `>` are taken as redirection. Each `tran` opens a new plot, so the bisection
keeps its state in `set` variables. A failed measure keeps its old value, so each
measured vector is preset to an absurd value and the deck quits when one is left.

## Word-line path and control

**clk to wl_en was 0.82 ns at tt and 1.30 ns at ss.** Flip-flops change their
outputs at the edge, so wl_en had to wait for a replica of the decode. The
inputs now go through latches that are open while clk is low, so the row and the
data settle in the low phase and wl_en is a gate of clk. It is 0.14 ns at tt and
0.21 ns at ss, and the control's own count fell from 614 to 164 transistors.

**Slow code 0 was three times the fast one.** The range switch cut the ramp
current. Both ranges now run the same current, and the slow range adds twice
each trim load behind a switch, so code 0 is the same in both.

**The first trim steps were squeezed and the slow range went nonmonotonic.** The
low-bit transmission gates were small against their loads, so those loads lagged
the ramp. The switches are now sized in proportion to their loads.

**Drift was 1.28 steps at tt.** A detector skewed high made the delay about twice
as sensitive to supply as the signal. A detector that trips near VDD/2 brought
the drift to 0.04 to 0.51 steps.

**Sense skew was 95 ps in the hand-written drivers.** sae_b is one stage deeper
than sae. Its stages were sized up and sae's nfet down, for 24 to 42 ps.

**dl_out pulsed once while the supply ramped.** The slow-range loads lag the
precharge, so the delay_line bench's edge count broke at sf. The bench counts
edges from 59 ns on.

**Word lines rose to 0.29 V at power-up.** With VDD first and VPP lagging, the
driver's input lagged VPP and it conducted both ways. A clamp nfet on each word
line, gated by selb, holds it below 0.04 V in that order.

**A leaner word-line driver was tried and not taken.** Level-shifting the
predecoded lines once and building each row from a pass pfet and three nfets
cut the driver from 334 to 208 transistors. The word line rose 0.10 to 0.16 ns
later, fell 0.5 ns later (the shifter node rises through a small pfet), the
dummy word lines led the rows by 0.1 ns, and the VPP-first power-up peak at ss
rose to 0.275 V. The slower fall would have cut the sense hold after the word
line closes from 1.22 ns to about 0.7 ns at ss, so the driver was kept as it was.

**Word line slow to fall at ss.** Shifter pfets of 0.42 um pulled the driver's
input back to VPP slowly, so the word line took 0.95 ns to fall below 0.3 V at
ss_1v62_0C. 1 um shifter pfets and 1.26 um select-gate pfets brought it to
0.72 ns, at the cost of 0.09 ns on the rise.

**sae and sae_b 70 ps apart at tt.** sae_b went through one inv_8 and led sae,
which goes through two stages. sae_b now comes from a nand2_4 with its inputs
tied and sae's first stage is an inv_4, and the skew is 11 to 26 ps.

**sae released too early.** sae fell only 0.39 ns after the word line was below
0.3 V at tt. The hold chain was lengthened and sized at ff, where VPP is
highest, and the gap is now 0.53 ns at ff and 1.0 ns at ss.

**wde only 0.07 ns ahead of wl_en.** It was gated by the decode replica. It now
comes from a write enable latched from the pins while clk is low and one delay
cell after clk, and leads wl_en by 0.23 to 0.55 ns.

**ole only 0.32 ns after sae.** A dlygate4sd1 was too short for the latch to
regenerate. A dlygate4sd3 gives 0.41 to 0.64 ns.

**clk to wl_en is 1.30 ns at ss, against 0.7 ns in the budget.** The clock
buffer, the register's clock-to-q and the 0.28 ns predecode take 0.96 ns at ss,
so 0.7 ns cannot be reached with kit flip-flops. wl_en waits for a replica
register, which keeps 0.17 to 0.34 ns of decode margin at every corner run. The
access budget carries the difference, and the fast access at ss is 4.28 ns
against 6 ns.

**Deck faults.** A measure with `fall=2` on a net that falls once failed, and an
o21a instance that named one net twice stopped ngspice with "Too many
parameters". Each measure now starts from a value the final check refuses. The
control bench first took 20 minutes; the rows that never switch now carry a
lumped load and it runs in about 7.

## Whole macro

**The first read run would have taken hours.** The read deck first used a 20 ps
time step, which ngspice also takes as the largest step, so a 100 ns stretch took
8 minutes (5,100 time points) with the SPARSE solver. A 0.5 ns step with the KLU
solver took the same stretch in a fraction of that, with the integrator still
refining every edge.

**The search trimmed nothing.** Every read run of the first cut, at every corner
and in both modes, passed its first pass at code 0 and calibrated to code 1. Code 0
of the delay line fired 0.62 ns after wl_en at tt, and the sense latch was armed
by wl_en OR a hold chain with kit-cell drivers after it, so sae came 1.1 ns after
wl_en, long after a complete signal. The control was rewritten by hand with a
sense latch set directly by dl_out, the delay line now starts from a light copy
of the wl_en inverter, and a charge share from the ramp's tail shortens code 0.
Code 0 now fires 41 to 74 ps before the pair holds 20 mV at every corner (rows
control_code0_fast and control_code0_slow).

**A balanced latch still passes code 0.** In a noiseless nominal bench the latch
fired 40 to 75 ps before the 20 mV point and was still tipped the right way by
the late signal, so the first pass stayed at code 0 and bl_diff at code 1 was
only 74 mV at tt with the estimated loads. The first step was made larger by a
load that every code but 0 switches in, so code 1 lands after the latest 100 mV
point at every corner (0.08 to 0.24 ns later in the control bench). Early codes
then fail only through offset and crosstalk, which the mismatch run carries.
They do not fail there either: in the core3 mismatch samples every sample
also passed code 0. The sense-lead sweep of that tree (sweeps/sense_lead.py, removed with that latch) shows why. With the cell still attached,
its charge overrides a half-resolved latch, so an offset of 15 or 25 mV only
decides a read when sae fires 0.71 ns or more before the 20 mV point at
tt_1v80_27C, and never at ss_1v62_0C. That is before the clock edge that starts
the access, so no start of the delay line can reach it. Three attempts are
recorded in doc/attempts/trim_range_start.md, and the item stays open as
trim_range_start in signoff/pending.

![Row 14 read at code 0 and at the calibrated code, read_fast at ss_1v62_0C](plots/code0_ss_1v62_0C.png)

The plot comes from the read_fast run at ss_1v62_0C made by `signoff sim` on
commit 40cfb1d (schematic, with the drawn core3's extracted line loads), drawn
by `python3 -m ormsense.plot_code0`. Row 14 holds a 1 on bl, the slowest stored
value. At code 0 (left) sae fires 0.55 ns after clk, before the cell conducts,
and both lines start down through the latch's nfets. The cell's late charge
tips the latch, and bl takes until 2.7 ns to reach the rail, so the read passes
with almost no signal at sae. At the calibrated code 1 (right) sae fires at
1.1 ns with 100 mV across the pair.

The same plot shows a fault that is not understood yet. Before sae, both lines
of the pair rise together by 120 to 150 mV, not only the cell's line, and after
sae the high line first falls 120 mV with its partner before the pfets pull it
back. The lines also start from 0.80 to 0.88 V rather than VHALF (0.81 V)
depending on the read before. After a read they equalize 50 to 90 mV above
VHALF and settle with a time constant near 10 ns, and 20 uA still flows back
into the VHALF source (through its 1 kOhm) when the next word line opens, so
the precharge devices to VHALF (0.6 um low-threshold nfets) are weak at ss. Where the common charge comes from (reference-cell
reset, coupling from the word lines, or the precharge to VHALF) is not found
yet, and it is what makes row 14 the worst read at ss (100 to 108 mV, against
about 240 mV for row 15). The next two notes give the cause and the fix.

**Reference cells not reset at ss.** The reset nfets pull a reference cell down
to VHALF with their source at VHALF, so at ss_1v62_0C they pass only about
1.5 uA. A reference cell left at VDD by a read fell only to 1.17 V in one
precharge, and row 14, the next stored 1 to use it, lost 95 mV (109 mV at sae
against 244 mV for row 15). A W 0.42 low-threshold pfet on pre_b beside each
reset nfet now brings the cell to VHALF, and row 14 reads 202 mV in a macro
deck run while designing at ss (schematic with the drawn core3's line loads).

**Pair precharged 50 to 70 mV high at ss.** While the pair equalized, the
precharge nfet fed the low line 38 uA from VHALF and the high line returned
only 0.4 uA, for the same reason. VHALF dipped 70 mV, the pair gained charge,
and it drained back with a time constant near 10 ns. W 1 low-threshold pfets
on pre_b from each line to VHALF return the charge, and the lines start each
read within 16 mV of VHALF. read_fast at ss_1v62_0C (`signoff sim`, schematic)
then gave a least bl_diff of 194 mV, against 108 mV, with access 37 ps longer
because the latch now starts from VHALF.

**Read runs hung in a clone with capitals in its path.** ngspice lowercases the
path in d_cosim's sim_args, so in a clone under /tmp/ci.vxrC vvp could not open
its file, the co-simulation waited for ever, and four read runs of that CI run
sat at 4 s of CPU. The read bench now copies the logic into its run folder and
names it there in lower case, and a unit test holds the deck to that.

**The core3 netlist needed its pair as a cell.** signoff refuses a listed cell
whose schematic uses a subcircuit it cannot find, so bitline_pair is a listed cell
rather than an include of the read decks.

## Drawn core3

**Precharge pfets against the equalizer.** The new precharge pfets first sat
2.2 um from the equalizer pfet, and their guard rings broke difftap.3 (6 errors
in KLayout, 18 in Magic). At 2.5 um DRC is clean.

**12,565 resistors in the extraction.** Continuous substrate tap strips and fully
contacted guard rings made the RC extraction too large for the mismatch run.
Taps at the row ends (every cell within 12 um of one) and one contact per ring
brought it to 1,509 resistors and about 1,000 nodes.

**Write data coupled into the lines.** din_t and din_c ran on metal 4 beside the
lines and coupled 4.8 fF into each, so a din change at the start of a read took
most of the signal. They now run in the middle of the pair with VSS shields on
both sides of each line and a supply track between line and data, which leaves
1.5 fF. In the macro din only changes while clk is low, when the lines are
equalized, but core3_sense switches it as pre falls to keep the worst case.

**Moving din_t uncovered bl to pre_b.** bl alone took 3.6 fF from pre_b, so
pre_b's edge landed on one line. The outer shield closes it. Leaving that shield
out is the planted layout fault (tests/faults/missing_line_shield.patch).

**A crossing sat beside the pre track.** bl0 and bl1 took 0.63 fF from pre
against 0.25 fF on blb, so two latches leaned +1 to +2 mV against -6.6 mV for the
third. A VSS track now separates them.

**Short drain strap on the reference cells.** Word-line coupling was 0.27 fF on bl
against 0.14 fF on blb, so every latch leaned -6 to -10 mV (-10.09 mV at ff).
Carrying the strap to the array cell's 1.6 um balanced it, and the lean is now
-0.1 to -4.4 mV.

**Generator traps.** Magic's device generators drew at the wrong scale when units
were set to microns first, and shifted the channel inside the guard ring when the
bottom gate contact was left out. Every device is now generated before the unit
change, and the script offsets each one by the generator's shift.

**LVS short of din_b to VDD.** A gate stub from one row overlapped a supply stub
from the row above. The channel's tracks were reordered so that nets leaving
downward sit above nets entering from below.

**Capacitor spacing.** The storage-node via island sat 0.5 um from its capacitor,
against 1.34 um to the capacitor and 1.2 um to the plate in the rules. The cell
rows grew from 5.0 to 6.6 um.

## Retention

**Retention under the worst pattern is far below the stretch target.** With each
line at the opposite rail half of every cycle, a stored 1 leaks through its
access device at Vgs = 0 (297 pA at sf_1v62_85C against 82 fA with the line at
VHALF), and retention falls to 0.11 ms at sf_1v62_85C. Not fixed. An access
device of L 1 um cut the leakage 14 times and gave 1.26 ms in a trial copy; the
next note gives what it costs.

**A longer access device fails the differential row.** An access device of
L 1 um cut the leakage at Vgs = 0 from 315 to 22 pA at sf_1v62_85C and gave
1.37 ms of retention in a trial copy, but it halves the drive, and with the
calibration still stopping at code 1 the pair held only 60 mV at sae at
fs_1v98_0C against the 100 mV row. A wider capacitor on top did not help, since
it slows the sharing too. Not fixed; a longer cell needs a later sense code
(doc/attempts/retention_stretch.md).

## Model

**Cell capacitance counted twice.** The first cut divided the shared signal by
Cs plus a line total that already held Cs, so the signal came out about 25% low.
The known-answer test of the charge sharing caught it.

**The model bench's din edge cost the stored 1 about 60 mV.** din fell together
with pre at the first read, and the write driver's inverters coupled that edge
onto the lines through the off write gates. The macro's input latches are open
only while clk is low, so din now changes in the middle of the precharge, as it
does in the macro.

**Latch conductances taken at the wrong operating point.** At VHALF they were
too high, and at the common mode halfway through regeneration too low, because
each nfet sees the other line, not the mean, once the lines are apart. Each
half's differential current is now divided by the line difference at the levels
a block latch passes through, averaged over four times of its regeneration, for
a rising and a falling cell line apart. At ss_1v62_0C the error fell from 32%
to 3.9% (doc/attempts/model_sense_time.md).

**Unequal sense-enable loads.** The switch deck had eight latches on its sae
buffer and the core3 read three, so the two saw different sae edges. Both now
carry eight latches' switches on the same kit buffer.

**Slow codes read short.** A 10 ns rest between pulses left the delay line's
ramp partly charged in the slow range, and code 15 came out 0.22 ns short at
tt_1v80_27C. The model's delay deck (model_params.delay_deck) now rests each range
for its own mode's low phase, 10 ns fast and 20 ns slow, and a delay that runs past
its pulse fails the run. The delay_line bench keeps a 10 ns rest before both ranges,
as the datasheet's delay-line table states.

**A dead array ran for minutes.** With Cs at 0 and no offset the differential
never left zero, and every bit stepped in 1 ps to the 50 ns limit, 463 s of CPU
for one logic-bench case. The sense time is now found in coarse and then fine
steps, and the dead-array case carries a 20 mV offset against the data.

## Logic bench and flow

**Icarus and strings.** Icarus 13 miscompiles a case statement on a string
(`%cmp/u operand width mismatch`) and cannot elaborate an assignment pattern of
strings or a subroutine port with unpacked dimensions. The testbench and the
model compare strings with if and else. `$isunknown` on a concatenation also
returned a wrong result after the first read, so the model tests `^{...} === 1'bx`.

## Latch noise bench

**No operating point for a broken latch.** With one line held by the input
source and the other free, the half latch has a second stable point through the
shared tail node, and a dc sweep found the trip point on one branch while the
operating point settled on the other (bl at 31 mV). The free line is now held at
VHALF by a 10 H inductor, open above 1 MHz, so the noise is taken where
regeneration starts. A save list in the control block also dropped the noise
vectors, so the deck saves everything before the noise analysis.

**The model's switch measure failed in mismatch samples.** The turn-on of the
latch's switches was measured with the lines held 2 mV apart, and in three of
the ten mismatch samples of the first CI run the latch's own offset drew more
current than 2 mV, so the conductance came out negative and the run stopped.
The latch is now held 2 mV apart one way and then the other, and the mean of the
two drops the offset.

**The latch noise bench did not run in CI.** signoff runs only benches that a
row uses, so the first CI run skipped latch_noise. The bench now has the project
row latch_noise_total.

## Output latch

**Receiver leakage at a crossed corner.** At ff_1v62_85C the output latch drew
22 nA with the lines at VHALF, against the project's 10 nA row. The cause is the
minimum-length pfet_01v8, which in the kit's ff model at 85 C leaks 19.5 nA per
0.84 um, about 30 times the sf figure, and the latch and its pin buffer have
five of them. Fix: high-threshold pfets, with the latch pfets and the last pin-driver pfet
widened to keep the slow edge, 0.15 nA at ff_1v62_85C and 0.484 ns from ole to
dout at ss_1v62_0C (doc/attempts/crossed_out_latch_leakage.md, attempt 3).

**Receiver current taken in one held state only.** The out_latch bench measures
the current after a read of 1. With q at 0 the latch draws about three times
more (62 nA at ff_1v62_85C, 2.3 nA at ff_1v98_0C, by operating point). The bench
now also takes the current in a window after a read of 0, and prints the larger;
run with the former latch it gives 62.2 nA holding 0 at ff_1v62_85C.

## Isolated latch

These were met while the latch was moved behind isolation devices.

**Writes lost through the isolation devices.** With W 0.42 isolation devices the
write driver could not flip a resolved latch at tt, ss, ff and fs, because the
low-threshold pfets held the high node against about 130 uA through the 5 V
device. W 0.8 still failed at fs_1v98_0C (fast pfet, slow nfet). W 1 flips at
every corner, and a latch set against a full opposite share still holds at
reconnect, because then the lines sit within one share of VHALF, not at the rails.

**Reconnect judged against ideal lines.** Holding the lines at VHALF minus a
share with ideal sources flipped the W 1 latch at ss and sf. A real line is a
capacitance that the latch charges through the same devices, and against it the
latch held with at least 1.06 V of differential. The column bench now uses the
real bitline_pair.

**Resolved detector released early and loaded the nodes unequally.** One series
stack gave sl and slb different loads, its standard nfets released pend with the
low node at 53 to 67% of VDD, and with an L 0.15 pull-up pend rose at fs with the
low node at 42%. Two stacks with their gate order swapped, low-threshold devices
and an L 0.3 pull-up release at 14.4% at worst.

**sae_b behind sae.** A kit buf_4 on the W 10 pfet switch trailed sae by about
80 ps at ss, so the latch ran on its nfets alone and both nodes sagged. The
benches drive sae_b with a buf_8.

**Regeneration time constant spread with mismatch.** Taken from 20 mV of absolute
differential, tau ranged from 38 to 80 ps over the tt samples, because a
mismatched latch balances with its nodes apart. Growth measured from the
differential the latch holds 0.3 ns after sae brings it to 43.9 to 44.7 ps.

**One point from a two-point ac sweep.** `ac lin 2 1e9 2e9` returned a single
point and indexing the second failed. The noise bench uses `ac lin 1 1e9 1e9`.

**Model fast by 32%.** The model first took the latch node's capacitance from the
schematic latch alone (11.5 fF), and regenerated 30% faster than the transistors
on core3 at tt. The drawn sl wiring adds about 15 fF and the output latch's
receiver a little more. The node is now measured on the extracted core3 with the
receivers on it (25.6 fF plus 9.1 fF to its partner), and the model is within
11% at tt.

## Control and delay line of the isolated latch

**Conduction seen before the threshold.** A current meter on a replica cell on
the switching word line read the gate-overlap displacement current, about 1 uA,
so conduction appeared early. The control bench's threshold fixtures now take
their gates from one ramp that lasts the whole run (about 1 nA), and the word
line and iso are compared with the threshold voltage found that way.

**iso's fall held up by its pull-up.** The level shifter's slow edge released
the pull-up after dl_out at ss, so the cut came 0.3 ns after dl_out. The release
now starts at wl_en, through a VPP inverter driven from the shifter's fast
falling node, and a weak keeper holds iso until the cut.

**Slow cut request.** A three-high stack on cut_n and a heavy load on dl_out cost
about 0.1 ns. The stack is two high, with dl_out next to the output.

**Code 0 after conduction.** The code-0 cut first came 0.3 ns late at ss. A larger
tail capacitor for the ramp's charge share fixed it, and squeezed the step from
code 0 to code 1 to 0.058 ns at fs, so codes 1 to 15 carry cx at half a unit.

**Lift short at fs.** One fast step of 0.34 ns lifted a first pass at 2 mV only
to 75 mV at fs_1v98_0C. The trim units went from L 2.2 to L 4.2 um.

**Signal reads past clk.** With the longer step, code 15 reached 9.2 ns at ss and
the control bench's cut landed after clk fell. Its signal reads use code 7, the
drift bench's code 8.

**Static current read mid-discharge.** The delay_line bench caught slow code 15's
ramp still discharging, so its input pulse was lengthened.

**ngspice control-language traps.** `all` is reserved and cannot name a vector,
and `if $end = cold` does not compare strings. The benches keep each tran's
results in vectors of the const plot.

## Integration of the isolated latch

**Model's reads late by 50 ns.** With the cut before any signal, the model's
differential at the cut was exactly zero, its sense time the 50 ns limit, and
its q changed long after the logic had compared it, so the logic bench's search
saw stale words. A latch with less than its noise at the cut now starts from the
noise.

**Delay deck pulses too short.** The model's delay deck gave each fast code
0.45 ns more pulse a code, and the longer steps outran it at ss and sf. The
pulses are now 0.9 ns (fast) and 1.6 ns (slow) longer a code.

**Model 50% fast at sf.** The latch deck started its regenerating pairs at VHALF,
while in the macro the isolation devices' charge pulls both nodes down about
150 mV at the cut. Cutting the deck's pairs from their lines before sae, as a
read does, and starting them from the column's shares brought the model within
10% at every corner.

**Fast range past 6 ns.** With the fast range cut at code 5, read_fast_last at
ss_1v62_0C read in 6.39 ns. The range now ends at code 4 (5.75 ns).

**Retention write deck stopped.** Its measure of the supply found no vector,
because the deck saved only the cell nodes. It now saves v(vdd).

**A read stepped across its cut.** The read bench's deck leaves ngspice's
largest step at its 2 ns print step, so over the 15 ns wait before a slow
code-15 cut the step grew, and at tt_1v80_27C one 0.81 ns step took the cut, sae and the latch's decision at
once: the latch resolved against 300 mV, the search failed codes 14 and 15, and
44 bits read wrong. The same deck run again with the step held to 0.1 ns read
every word right (hand runs on 3c2ade1, started at slow code 14). At the codes
that CI reaches the limit moved nothing: read_fast at tt_1v80_27C gave the same
codes and 0 wrong bits with it, bl_diff 225.5 against 226.7 mV and access 2.894
against 2.895 ns, while its analysis took 654 s against 453 s. Not
fixed: a 0.1 ns largest step in the read deck is the fix, not taken while the CI
is over its CPU budget, and no other corner or bench was run with it.

## Drawn core3 with isolated latches

**Latch pfet pads against the switch pads.** The low-threshold pfet's L 0.35
widened its finger pitch, and at the old 1.6 um offset its inner pad landed
0.39 um from the pfet switch's pad in their shared channel, which broke metal2
and via2 spacing. The offset is now derived from L, and DRC is clean.

**iso cut timing in core3_sense.** With iso's source edge 50 ps ahead of sae's,
iso fell 138 ps before sae at tt. With it 50 ps after, iso led by only 11 ps at
ff_1v98_0C, where the isolation device still conducts. The same source edge for
both puts the lead at 55 to 140 ps at every corner.

**Balanced latch not resolved at reconnect.** In the lean cycle at ss_1v62_0C
the nearly balanced latch held only 77% of the rails when iso rose 0.8 ns after
sae. The lean cycle keeps iso low for 2.2 ns, as the control waits for pend, and
the reads stop with an error if a latch holds less than 80% at reconnect.

**Systematic lean from pre_b.** The drawn latch leans -2 to -4 mV against
+0.17 mV on the schematic. bl takes 0.27 fF from pre_b against 0.18 fF on blb,
and sl 0.05 against 0.01 fF, so pre_b's rising edge leaves about 3.5 mV on one
side. This is the asymmetric route that the shields only patch; it is left for
the compact redraw.

## A balanced latch at code 0

**A noiseless latch at code 0 is tipped by what follows the cut.** Code 0 cuts
before the selected cell conducts, so the latch holds no signal at the cut.
Without noise, a latch that balances is tipped by whatever reaches its nodes
after the cut (the word line and the cell's signal through the off isolation
device, the solver's tolerance), and those carry a direction that silicon would
not give. `make code0-noise` runs the read bench's macro deck from start code 0
at tt_1v80_27C twice, once as the read benches run it, with a seeded noise step
of 0.99 mV rms at the cut on each latch, and once with the noise sources set to
zero. Both fail the first read of the pass (row 0, word 0x00), but for different
reasons. Without the noise seven of the eight latches read 1, all tipped the same
way. With it four of eight read wrong, as an even coin gives. The right half of
the plot also shows why a noiseless run could pass an early code: the
direction is set by the circuit after the cut, so on a row whose data happen to
lie that way every latch reads right. Every read bench therefore carries the
noise source, and a read deck without it is refused.

![Code 0 with and without latch noise](plots/code0_noise.png)

The plot is from `make code0-noise` on the tree of this revision (schematic macro
with the drawn core3's loads, sweeps/code0_noise.py): row 0 at code 0, word line,
iso, sae and the latch-node differential of pairs 0 and 1.
