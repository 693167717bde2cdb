Design review
=============

The plan was reviewed before any circuit existed. Each finding below was worked
through as a concrete failing case, and the plan was changed. The last column
names the test or run that covers the finding. Every corner run named here is a
row of ``signoff run signoff/ormsense.toml``, which CI runs whole; "the first
whole run" is the one made while designing, whose figures the README gives. A
bench that is not built yet is said so.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 28 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss_1v62_0C the logic launched core_addr, core_we and core_din at the
       rising edge. The previous row's word line started to rise for 0.8 ns and,
       at code 0, sae fired before the new din reached the write driver.
     - Blocks the main function
     - The core first registered en, we, addr and din in kit flip-flops and
       raised wl_en after a replica of the decode. It now takes them in
       latches that are open while clk is low, so the decode settles in the
       low phase and wl_en is clk gated by the latched en. The calibration
       logic launches the core's inputs at the falling edge. The write driver
       is sized to flip a resolved latch.
     - read_fast writes and reads back adjacent rows back to back (rows 6 to 9)
       at every corner (function_typical and function_corners). The column bench
       fires sae before the write driver (row column_write_over_latch). The
       control bench prints the decode margin (row control_decode_settled).
   * - DR-2
     - The fast step was 0.113 ns, so one guard step lifted a first pass at
       20 to 30 mV only to 90 to 97 mV at ss.
     - Blocks bl_diff_fast
     - The fast step is 0.2 ns at tt and at least 0.16 ns at ss.
     - bl_diff_fast and bl_diff_slow at every corner. The delay_line bench's
       least fast step (row delay_fast_step) at tt, ss and sf.
   * - DR-3
     - The old verify order held bits 0, 3 and 6 from one read to the next, so
       the access figure either waited for a read that never changed them or
       timed the worst word on two bits.
     - Risks the access rows
     - Every row is read right after a row that holds its complement word
       (20 reads), and each bit is timed only on reads where it changes.
     - access_fast and access_slow. Unit tests of the access measurement with a
       held bit, and of the verify order.
   * - DR-4
     - dout came from a d_cosim output bridge, an ideal source, so the access
       figure ended on something that is not the circuit.
     - Risks the access rows
     - dout comes from the output latches through kit buffers. The logic only
       muxes the core's inputs and reads q.
     - access_fast and access_slow, and a unit test that no bridge in the
       generated read deck drives a dout node.
   * - DR-5
     - A stored 1 read with −120 mV at sae printed bl_diff = 120 mV.
     - Minor
     - bl_diff_mv is (bl − blb) signed by the expected data, least over pairs
       and reads.
     - Unit test of the measurement with a wrong-sign case.
   * - DR-6
     - A part calibrated at 85 C and cooled to 0 C loses about 0.18 ns against
       its word-line path at ss, so sae fires before the point where its code
       first passed.
     - Risks reads in use
     - The delay line tracks the word-line path over temperature and the step
       covers the rest. The datasheet says when to recalibrate.
     - Row drift_guard (the drift bench) at every corner: calibrated at one
       end of temperature, VDD and VPP and read at the other, at most one
       step. It also ran at the four crossed corners (doc/crossed_corners.md).
   * - DR-7
     - One read run was 20 to 28 minutes, and the whole of CI about 400 CPU
       minutes.
     - Blocks CI
     - The settle wait comes from the delay line's start-up (8 cycles), the read
       benches take minutes = 45, and the first read run is timed.
     - The timed first read_fast run at tt, recorded in the README with its
       transistor count and time points.
   * - DR-8
     - The fast range ended at 2.0 ns while the sense point at ss with Cc and Cd
       at 1.5 times lay beyond it, so the search ran to code 15 and set
       cal_fail.
     - Risks reads_coupled and bl_diff_fast
     - The fast range spans about 0.5 to 3.5 ns at tt and slows at the slow
       corner like the word-line path.
     - The delay_line bench (row delay_fast_reach) and reads_coupled at
       ss_1v62_0C. In the first whole run code 15 of the fast range was 3.17 ns
       at ff and 4.98 ns at ss, and reads_coupled read every bit correctly at
       code 1 with 182 mV at sae (schematic, estimated Cc and Cd).
   * - DR-9
     - In a noiseless nominal bench code 0 passed with sae firing before the
       word line conducted, because a balanced latch waited at its trip point.
     - Risks the bl_diff rows
     - Code 0 lies after the word line has opened a stored-1 cell at every
       corner. failed_codes is printed and the signed bl_diff row fails such a
       pass. A fixed offset in the corner benches was not adopted, because it
       would simulate a circuit other than the design.
     - bl_diff_fast and bl_diff_slow, failed_codes in every read run, and
       reads_mismatch. In the first whole run every read run passed at code 0
       with at least 182 mV at sae, so no early code was exercised (listed as
       trim_range_start in signoff/pending).
   * - DR-10
     - At ss the latch senses through its nfets alone and the cell's line
       carried 25 fF more than its partner, so it leaned about 40 mV toward
       reading a 1.
     - Blocks bl_diff_fast
     - A reference cell of Cs on the other line, reset to VHALF during
       precharge and opened by a dummy word line with every read.
     - The column bench's lean with no signal (row column_lean), and the
       bl_diff rows for a stored 1 at ss_1v62_0C and fs_1v98_0C.
   * - DR-11
     - With VPP at 3.3 V a slow access device stops the cell near 1.7 V at
       fs_1v98_0C, so the stored-1 signal falls to about 0.30 V.
     - Minor
     - The signal is budgeted for each stored value and the stored 1 is held
       at fs_1v98_0C.
     - bl_diff_fast at fs_1v98_0C, and the retention deck, which starts from the
       level the cell really stores. In the first whole run bl_diff_fast at
       fs_1v98_0C was 323 mV and retention at 85 C was 228 ms there
       (schematic).
   * - DR-12
     - The access table put sae at 2.9 ns after wl_en at ss, beyond the fast
       range, and the slow search passed at code 0 or 1 everywhere.
     - Minor
     - Access is wl_en plus the delay at the calibrated code, plus regeneration
       and output. Both ranges start near 0.5 ns and the slow step is 0.6 ns.
     - The delay_line bench, and failed_codes in read_slow. failed_codes was 0
       in every read_slow run of the first whole run, so the case still
       stands for the search (listed as trim_range_start in signoff/pending).

Second review
-------------

A second reading of the plan and the specification gave three more cases.
Nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 28 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Trimmed at VDD 1.98 V and VPP 3.6 V, then run at 1.62 V and 3.3 V, the
       VDD-driven level shifter slows by about 0.4 ns while the delay line
       slows by about 0.2 ns, which uses up the guard step before any
       temperature drift.
     - Risks reads in use
     - The drift bench moves VDD and VPP over their ranges after trimming,
       together with temperature, and the guard step is sized for the sum.
     - Row drift_guard, which moves VDD and VPP over their ranges together
       with temperature (RV-3).
   * - SR-2
     - Retention was measured as the time until the fully shared signal falls
       to 100 mV, while calibration may leave only a part of that signal at the
       calibrated sense time.
     - Risks the retention row
     - retention_ms becomes the longest hold after which aged cells with fresh
       neighbours still read correctly at the calibrated code, in both modes,
       with an offset allowance.
     - The retention row (stretch) at every process corner at 85 C: the
       retention bench hands the deck's decay to the model, which finds the
       lowest high and highest low level of one cell among fresh neighbours
       that still read at its calibrated code in both modes, with 36 mV (three
       sigmas of the 12 mV limit) against the data.
   * - SR-3
     - Full-array reads take Cc and Cd from the extracted core3 but keep the
       estimated bit-line capacitance, so a drawn pair with 50 fF instead of
       35 fF would lose about 20% of its signal unseen.
     - Risks the bl_diff and access rows
     - Every full-array read takes the middle pair's extracted bl and blb
       ground capacitance and wire resistance from the same core3 netlist.
     - Every read run prints the pair loads it took from the extracted core3
       (pair_cc_ff, pair_ccp_ff, pair_cd_ff, pair_cw_ff, pair_rw_ohm and the
       blb values). The drawn line is 41 fF of wire against the 14 fF
       estimate.

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its netlists and the waveforms of
one sign-off run. The findings below changed the control, the delay line, the
output latch and the read benches, and brought the drawn core3.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 28 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Every read run, at five corners and in both modes, passed at code 0 and
       calibrated to code 1. At tt_1v80_27C sae fired 1.12 ns after wl_en,
       while the pair held 100 mV 0.40 ns after it.
     - Blocks the technique
     - Code 0 of both ranges fires before the pair holds 20 mV. The delay line
       starts from a light copy of the wl_en inverter, and its code 0 is 0.16
       to 0.33 ns. A balanced latch in a nominal bench still passes code 0,
       because the late signal tips it (see doc/failures.md), so the first
       step carries an extra load and code 1 lands after the latest 100 mV
       point.
     - Rows control_code0_fast and control_code0_slow at every corner (code
       0's sae against the 20 mV point of a real word-line path and column).
       failed_codes and first_pass_code printed by every read run and every
       core_mismatch sample. bl_diff_fast and bl_diff_slow at the calibrated
       code.
   * - RV-2
     - The sense latch was armed by wl_en OR the hold chain, so sae could not
       fire before wl_en plus a gate and the drivers.
     - Blocks RV-1's fix
     - The hand-written sense latch is set directly by dl_out. keep, wl_en
       through two long-channel inverters, holds it after wl_en falls.
     - The code-0 rows of RV-1, and control_sense_skew.
   * - RV-3
     - A start that does not track the decode and word-line path would add
       0.16 to 0.27 ns of supply drift at ss, 2.4 to 2.8 fast steps against a
       guard of one.
     - Risks reads in use
     - The delay line starts at wl_en, whose edge is a gate of clk now that
       the inputs are latched in the low phase, and its detector trips near
       VDD/2 so that the delay follows the signal over supply.
     - Row drift_guard (the drift bench) at every corner: calibrated at one
       end of temperature, VDD and VPP (0 C, 1.62 V, 3.3 V against 85 C,
       1.98 V, 3.6 V) and read at the other, drift at most one step.
   * - RV-4
     - Kit inverters on bl and blb drew 4.2 uA each at tt and 18.4 uA at ff
       with the lines at VHALF, 0.58 mW at ff for sixteen.
     - Risks power and standby current
     - Receivers gated by ole, with no path while ole is low. The output latch
       fell from 46 to 14 transistors a bit, and its pfets are high-threshold,
       since minimum-length standard pfets leaked 22 to 62 nA at the crossed
       corner ff_1v62_85C.
     - Rows out_latch_receiver_current (holding 1 and holding 0), idle_clock
       and idle_stopped at every corner, and power_fast.
   * - RV-5
     - One read run was about 1,000 s of CPU and the whole CI about 380 CPU
       minutes, three hours on two cores.
     - Blocks CI
     - Hand-written control (614 to 164 transistors) and output latches (368
       to 112), a two-cycle settle wait, user words only in read_fast, a
       largest step of 2 ns (figures within 0.1% of 0.5 ns) and trtol 2 in
       the read runs (figures within 1.1% of trtol 1). A leaner word-line
       driver was tried and not taken (doc/failures.md).
     - The CPU of every bench and of the whole .ci/run, recorded in the
       README. Still over: 242.6 and 261.1 CPU minutes in the CI runs of 64f77da and
       4998d59 (ci_cpu
       in signoff/pending, four attempts in doc/attempts/ci_cpu.md).
   * - RV-6
     - The retention deck held both lines at VHALF, the mildest case for a
       stored 1.
     - Risks the retention figure
     - Each line sits at the rail opposite its cell's level for half of every
       cycle.
     - The retention row (stretch), which reads the aged cell at the
       calibrated code through the model (SR-2). Retention misses its stretch
       target at 85 C (doc/failures.md, retention_stretch in signoff/pending).
   * - RV-7
     - With sense enable 1 ns after the word line, bl_diff_core3 reads a
       plateau, so an asymmetric latch or a resistive line in the drawing
       passes it.
     - Risks the layout fault and the drawn core's rows
     - core3_sense also prints each latch's lean with no signal and its time
       from sae to half-rail differential, on the extracted netlist.
     - Rows core3_lean_0 to 2 and core3_sense_time_0 to 2 in
       signoff/core3.toml at every corner, and the planted layout fault
       missing_line_shield, which core3_lean_1 catches.
   * - RV-8
     - With code 0 before the 20 mV point, every mismatch sample still passed
       code 0, so the search rejects no code. A latch on the lines with the
       cell attached cannot decide on its offset once the cell conducts: an
       offset of 25 mV only won with sae 0.71 ns before the 20 mV point at
       tt_1v80_27C, before the clock edge that starts the access, and never at
       ss_1v62_0C.
     - Blocks the technique
     - None in that revision. The third revision cuts the latch from its lines
       at the sense point (RL-1 below), with its own timing, restore and a
       redrawn core3.
     - The three attempts in doc/attempts/trim_range_start.md, whose
       sense-lead sweep went with the landed latch. Now the rows of RL-1
       (failed_codes_* and control_cut0_*).
   * - RV-9
     - At ss_1v62_0C the precharge and reference-reset nfets pull a node down
       to VHALF with their source at VHALF and pass about 1 uA. A reference
       cell left at VDD reached only 1.17 V before its next read, the pair
       started reads up to 70 mV high, and row 14 held 108 mV at sae against
       244 mV for row 15.
     - Risks the 100 mV row at ss
     - Low-threshold pfets on pre_b beside the precharge and reference-reset
       nfets, drawn in core3.
     - bl_diff_fast and bl_diff_slow at ss_1v62_0C, core3_sense (lean and
       bl_diff_core3) and column_lean at every corner.

Review of the landed macro and of the third revision
----------------------------------------------------

The landed macro was reviewed by reading its netlists, layout script, model,
logic and benches and the waveforms of its read runs, and the revision that
isolates the latch was then reviewed again from the specification and the plan
alone. The rows named below are rows of ``signoff run signoff/ormsense.toml``
or ``signoff/core3.toml``, which CI runs whole. Findings marked "not built yet"
belong to the compact redraw, the model's time integration and the logic
bench's new cases, and are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 28 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - A latch on its lines with the cell attached regenerated at 0.25 to
       0.39 ns, while the cell pushed over 100 uA into its line, so a latch
       fired before the signal was overridden by the cell's charge. Every die
       calibrated to code 1 and the search rejected nothing.
     - Blocks the technique
     - Each latch sits on its own nodes sl and slb behind two nfet_g5v0d10v5
       isolation devices whose gates (iso) the control drives from VPP. iso
       falls at the sense point, sae fires once iso is low, and iso rises
       only when pend shows that every latch has one node near ground.
     - failed_codes_fast, failed_codes_slow, failed_codes_coupled and
       failed_codes_mismatch (at least one rejected code in every read run
       and mismatch sample), control_cut0_fast and control_cut0_slow (code 0
       cuts before the selected cell conducts), column_reconnect_flips (a
       latch set against a full opposite share holds through reconnect).
   * - RL-2
     - A pfet_01v8 at VHALF gives 1.7 uS at ss_1v62_0C, so the latch
       regenerated on its nfets alone: 1.14 ns from sae to half rail at ss.
     - Risks the sense-time rows
     - Low-threshold latch pfets (W 4, L 0.35), with the offset rerun.
     - latch_offset_sigma, latch_regeneration_tau (at most 60 ps), and
       core3_sense_time_0 to 2 on the extracted core3.
   * - RL-3
     - Fast code 15 fired 5.14 ns after the delay line's start at ss, so a
       part calibrated there read in about 7 ns, and the datasheet allowed
       such a part in use.
     - Risks access_fast
     - The fast range ends at FAST_LAST_CODE in the logic, the last code whose
       access stays within 6 ns at ss_1v62_0C. Reaching it without a pass, or
       passing first there, ends with cal_fail, and such a part runs in slow
       mode only.
     - access_fast_last_code (read_fast_last at ss_1v62_0C, calibrated to
       the last code), the logic bench's fast_cut scenario, the delay_line
       bench's code delays.
   * - RL-4
     - A stored 1 leaked 297 pA at Vgs = 0 and held 0.122 ms at sf_1v62_85C,
       and the retention deck wrote its cell from an ideal source.
     - Blocks the retention stretch
     - Access devices of L 1 um. The retention bench writes and reads each
       cell first, so the latch's restore through the isolation devices sets
       the level that then decays. The datasheet gives a refresh interval.
     - The retention row (stretch) at every corner at 85 C, and bl_diff_fast
       at fs_1v98_0C with the slower cell.
   * - RL-5
     - The drift bench calibrated to a code that the macro never keeps, and
       fs was left out of delay_fast_step on a false reason.
     - Risks reads in use
     - The drift bench calibrates by the macro's rule (the first code whose
       cut differential beats 2 mV for both stored values, plus one) and
       reads at the other end of temperature, VDD and VPP with 36 mV against
       the data. delay_fast_step holds at every corner.
     - drift_guard (wrong reads, at most 0), delay_fast_step at every corner,
       control_guard_lift and control_guard_lift_slow.
   * - RL-6
     - wl_en, dl_in, dl_out, ra and rd carried no wire load, and the clock and
       input pins were charged from the bench supply outside the power
       figure, while VHALF's back-flow was subtracted.
     - Minor
     - Estimated metal1 wires on those nets in the macro top; the input
       drivers have their own supply, counted in power_mw; charge pushed back
       into a supply is not credited.
     - power_fast, bl_diff_fast, and a unit test of the power measure with
       back-flow.
   * - RL-7
     - The drawn cell is 52.8 um2, about twice what the MIM rules need.
     - Risks the product's density
     - Not built yet: the compact redraw at the MIM pitch.
     - Listed in signoff/pending (RL-7).
   * - RL-8
     - The shields patch an asymmetric pre_b and wde_b route and cost about
       10% of the signal.
     - Costs signal
     - Not built yet: control lines run across the pairs, no shields.
     - Listed in signoff/pending (RL-8). The drawn lean of -2 to -4 mV comes
       from this route (doc/failures.md).
   * - RL-9
     - The extracted 451 ohm of line resistance was mostly contact resistance
       and cost about 39 CPU minutes.
     - Blocks CI on two cores
     - core3 is extracted for capacitance only, its bit-line ports sit at the
       latch end, and the read benches take each line's resistance from its
       drawn length (metal2 and metal4, 59 and 62 ohm).
     - The pair_rw_ohm figures of every read run, and the CPU of each bench
       in the README.
   * - RL-10
     - The lean window of 10 mV passes a real slip, and the planted shield
       fault tests nothing near the limit.
     - Risks the drawn core's rows
     - Not built yet: lean rows at 5 mV and a layout fault near that limit,
       with the compact redraw.
     - Listed in signoff/pending (RL-10).
   * - RL-11
     - The latch nfets carry current in opposite directions, there are no
       dummies, and the nwell is off centre.
     - Minor
     - Not built yet: with the compact redraw.
     - Listed in signoff/pending (RL-11).
   * - RL-12 to RL-16
     - The model row cannot see crosstalk, the model freezes its neighbours,
       the bit-line study compares unlike couplings, the model's coupling
       names cross the project's, and the logic bench misses an unknown read
       and a mode change mid-search.
     - Model and logic, up to risks the logic bench
     - Not built yet: the model integrated in time, the coupling-scale row,
       the like-for-like study, one name per coupling, and the logic bench's
       new cases.
     - Listed in signoff/pending (RL-12 to RL-16). The read runs already
       print the model's code beside the transistors' first pass.
   * - PR-1
     - A nominal part first passes at the noise floor, a few millivolts, and
       a stored 1 conducts only while the word line is still rising, so a
       step sized from 25 mV lifts it only to 26 to 77 mV.
     - Blocks the bl_diff rows
     - Trim units of L 4.2 give a fast step of 0.46 to 0.56 ns, sized on the
       slowest build-up, a stored 1 through the long access device at
       fs_1v98_0C.
     - control_guard_lift and control_guard_lift_slow (the differential one
       step after the pair first holds 2 mV, at least 100 mV at every corner),
       bl_diff_fast and bl_diff_slow.
   * - PR-2
     - A noiseless balanced latch is tipped by what reaches it after the cut,
       which carries the data's sign, so an early code passes.
     - Blocks the bl_diff rows and the code-0 row
     - Every read bench steps a seeded differential onto sl and slb at the
       start of each access, sized from the latch_noise bench's estimate at
       its corner, and iso rises only on pend.
     - failed_codes_* in every read run; ``make code0-noise`` shows the same
       pass at code 0 with and without the noise (doc/failures.md).
   * - PR-3
     - A search started three codes below a late model passes at once and
       keeps a code a step later than a part started at 0.
     - Risks the bl_diff rows
     - Every read run and mismatch sample must reject a code, so a model
       three or more codes late fails a row rather than hiding.
     - failed_codes_fast, failed_codes_slow, failed_codes_coupled,
       failed_codes_mismatch.
   * - PR-4
     - The model would start regenerating at the cut, the transistors at
       sae, so the 15% row would be smaller than the gap between them.
     - Risks model_sense_time
     - Both sense times run from sae at VDD/2 to a half-rail differential on
       sl and slb. The model holds the cut differential over the gap, and in
       the comparison starts from the transistors' differential at sae, on
       the latch node's capacitance from the extracted core3.
     - model_sense_time at every corner, and unit tests of the latch root on
       its node.
   * - PR-5
     - Capacitance-only extraction alone leaves the CI at 200 to 222 CPU
       minutes, before the failed codes are added.
     - Risks CI
     - Each bench's budget set from one timed run of the revised read bench.
     - The CPU of each bench and of the whole CI in the README; ci_cpu in
       signoff/pending while it is over.
   * - DS-1
     - The datasheet called slow codes to 15 usable; its delay table hid its
       10 ns rest.
     - Misleads users
     - Calibration, Pins, Known limits and Delay line narrowed.
     - Hand runs: read bench from slow code 14; delay deck with 20 ns rest.
