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

## Whole macro

**The first read run would have taken hours.** The read deck first used a 20 ps
time step, which ngspice also takes as the largest step, so a 100 ns stretch took
8 minutes (5,100 time points) with the SPARSE solver. A 0.5 ns step with the KLU
solver took the same stretch in a fraction of that, with the integrator still
refining every edge.

**The core3 netlist needed its pair as a cell.** signoff refuses a listed cell
whose schematic uses a subcircuit it cannot find, so bitline_pair is a listed cell
rather than an include of the read decks.
