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

**The search trims nothing.** Every read run, at every corner and in both modes,
passed its first pass at code 0 and calibrated to code 1. The word line is faster
than planned (90% of VPP within 0.6 ns of wl_en at ss against 1.5 ns in the plan)
and the cell shares its charge with a time constant near 0.2 ns, while code 0 of
the delay line fires 0.62 to 0.87 ns after wl_en, plus the sae drivers. The
sense point therefore lies before code 0. The fix is to move code 0 earlier than
the charge sharing, for example by starting the delay line from the register
clock rather than from wl_en, and is not made yet.

**The core3 netlist needed its pair as a cell.** signoff refuses a listed cell
whose schematic uses a subcircuit it cannot find, so bitline_pair is a listed cell
rather than an include of the read decks.
