retention: stored 1 and stored 0 decaying while other rows are read and written

* The cells start from the levels that the retention_write deck's restore left (v_high and
* v_low, which the retention bench sets), with the word line at VSS. Then, as reads and
* writes of other rows do, each bit-line spends half of every 20 ns
* cycle at the rail opposite to its cell's level (0 V under the stored 1, VDD under the
* stored 0) and the other half at VHALF. The stored 1 then sees Vgs = 0 for half the time,
* its worst case, where a line held at VHALF gives Vgs = -VDD/2.
*
* The deck prints both storage nodes through the hold, which the retention bench hands to
* the model to read the aged cell at the calibrated code. signal_retention_ms is the time
* until the charge-shared signal |Vsn - VHALF| * Cs / (Cs + Cbl) falls to 100 mV, the lesser
* of the two cells, with Cs measured on a third cell and Cbl the estimated 35 fF of a
* bit-line. Word lines of other rows stay at VSS here, so word-line disturb is not in it.
* The MIM dielectric has no leakage in the kit's model, so only the access device and its
* junction leak.
* If a node has not crossed by the end of the hold, its decay rate over the last fifth of
* the hold is extrapolated. That is conservative, because every leak path slows as the
* node approaches VHALF. A level that does not move toward its limit over that stretch is
* given 1 s.
.include spice/dram_cell.spice

.param cbl=35f
.param v_high=1.5 v_low=0.1
.csparam cbl={cbl}

* supplies
vhalfsrc halfsrc 0 {vdd/2}
rhalf halfsrc vhalf 1k

* word line held at VSS by its driver
vwl wlsrc 0 0
rwl wlsrc wl 100

* lines at VHALF, with the half-cycle swing to the opposite rail from 40 ns
vbl1 bl1wr 0 {vdd/2}
vbl1swing bl1src bl1wr pulse(0 {-vdd/2} 40n 0.3n 0.3n 9.7n 20n)
rbl1 bl1src bl1 1k
cbl1 bl1 0 {cbl}
vbl0 bl0wr 0 {vdd/2}
vbl0swing bl0src bl0wr pulse(0 {vdd/2} 40n 0.3n 0.3n 9.7n 20n)
rbl0 bl0src bl0 1k
cbl0 bl0 0 {cbl}

xone bl1 wl sn1 0 dram_cell
xzero bl0 wl sn0 0 dram_cell
.ic v(sn1)={v_high} v(sn0)={v_low}

* Cs of a closed cell: 10 fC into its storage node through an ammeter
xprobe 0 0 snp 0 dram_cell
iprobe 0 snpi pwl(0 0 5n 0 5.1n 10u 6.1n 10u 6.2n 0)
vprobe snpi snp 0

* The default gmin of 1 pS across every junction would leak picoamperes, far more than the
* cell itself at 1.8 V, so it is lowered with the tolerances that bound the stored charge.
.options gmin=1e-18 abstol=1e-18 chgtol=1e-22 method=gear
.save v(sn1) v(sn0) v(snp) v(vhalf) i(vprobe) v(bl1) v(bl0)

.control
set num_threads=1
let failed = 0

* The hold is 0.4 ms of 20 ns cycles. Every edge is a breakpoint, so each 0.1 ms held
* costs about 15 s of CPU. The stored 1 leaks at a nearly steady rate through its access
* device at Vgs = 0, so a hold this short extrapolates it closely. On the schematic at
* tt_1v80_27C and 85 C, this deck with a 2 ms hold saw the stored 1 cross at 0.99 ms,
* where the 0.4 ms hold extrapolates 0.93 ms.
tran 1n 0.40004m 0 1u

let vbefore = -9
let vafter = -1
let charge = -1
let vh = -1
let v1written = -1
let v0written = 9
let bl1low = 9
let bl0high = -1
meas tran vbefore find v(snp) at=4n > /dev/null
meas tran vafter find v(snp) at=8n > /dev/null
meas tran charge integ i(vprobe) from=4n to=8n > /dev/null
meas tran vh find v(vhalf) at=1u > /dev/null
meas tran v1written find v(sn1) at=30n > /dev/null
meas tran v0written find v(sn0) at=30n > /dev/null
meas tran bl1low find v(bl1) at=0.200045m > /dev/null
meas tran bl0high find v(bl0) at=0.200045m > /dev/null
if vbefore lt -1 or vafter le vbefore or charge le 0 or vh le 0 or v1written lt 0 or v0written gt 1
  echo "error: a set-up measure failed"
  quit 1
end
if bl1low gt 0.1*vh or bl0high lt 1.9*vh
  echo "error: the bit-lines do not reach the opposite rails"
  quit 1
end
let cs = charge/(vafter - vbefore)
let swing = 0.1*(cs + cbl)/cs
let limit1 = vh + swing
let limit0 = vh - swing
if v1written le limit1 or v0written ge limit0
  echo "error: a written level already gives less than 100 mV of signal"
  quit 1
end

* time to the limit, or the final rate extrapolated
* Both points sit at the same phase of a cycle, at the end of its VHALF half.
let tend = 0.40004m
let tlast = 0.32004m
let a1 = -1
let b1 = -1
let a0 = 9
let b0 = 9
meas tran a1 find v(sn1) at=$&tlast > /dev/null
meas tran b1 find v(sn1) at=$&tend > /dev/null
meas tran a0 find v(sn0) at=$&tlast > /dev/null
meas tran b0 find v(sn0) at=$&tend > /dev/null
if a1 lt 0 or b1 lt 0 or a0 gt 5 or b0 gt 5
  echo "error: the stored levels could not be read at the end of the hold"
  quit 1
end

let t1 = -1
if b1 le limit1
  meas tran t1 when v(sn1)=$&limit1 fall=1 from=30n > /dev/null
else
  let t1 = 1
  if b1 lt a1
    let t1 = tend + (b1 - limit1)*(tend - tlast)/(a1 - b1)
  end
end
let t0 = -1
if b0 ge limit0
  meas tran t0 when v(sn0)=$&limit0 rise=1 from=30n > /dev/null
else
  let t0 = 1
  if b0 gt a0
    let t0 = tend + (limit0 - b0)*(tend - tlast)/(b0 - a0)
  end
end
if t1 le 0 or t0 le 0
  echo "error: a decay time could not be found"
  quit 1
end
let hold_written = 0
let retention = t1 - hold_written
if t0 - hold_written lt retention
  let retention = t0 - hold_written
end
let retention_ms = retention*1e3
if retention le 0
  echo "error: no retention time was found"
  quit 1
end
echo "signal_retention_ms = $&retention_ms"

* both nodes through the hold, each at the end of a VHALF half-cycle
echo "level_time_0_ms = 0.00003"
echo "level_high_0_v = $&v1written"
echo "level_low_0_v = $&v0written"
let high = -1
let low = 9
meas tran high find v(sn1) at=0.08004m > /dev/null
meas tran low find v(sn0) at=0.08004m > /dev/null
if high lt 0 or low gt 5
  echo "error: a stored level could not be read during the hold"
  quit 1
end
echo "level_time_1_ms = 0.08004"
echo "level_high_1_v = $&high"
echo "level_low_1_v = $&low"
let high = -1
let low = 9
meas tran high find v(sn1) at=0.16004m > /dev/null
meas tran low find v(sn0) at=0.16004m > /dev/null
if high lt 0 or low gt 5
  echo "error: a stored level could not be read during the hold"
  quit 1
end
echo "level_time_2_ms = 0.16004"
echo "level_high_2_v = $&high"
echo "level_low_2_v = $&low"
let high = -1
let low = 9
meas tran high find v(sn1) at=0.24004m > /dev/null
meas tran low find v(sn0) at=0.24004m > /dev/null
if high lt 0 or low gt 5
  echo "error: a stored level could not be read during the hold"
  quit 1
end
echo "level_time_3_ms = 0.24004"
echo "level_high_3_v = $&high"
echo "level_low_3_v = $&low"
let high = -1
let low = 9
meas tran high find v(sn1) at=0.32004m > /dev/null
meas tran low find v(sn0) at=0.32004m > /dev/null
if high lt 0 or low gt 5
  echo "error: a stored level could not be read during the hold"
  quit 1
end
echo "level_time_4_ms = 0.32004"
echo "level_high_4_v = $&high"
echo "level_low_4_v = $&low"
let high = -1
let low = 9
meas tran high find v(sn1) at=0.40004m > /dev/null
meas tran low find v(sn0) at=0.40004m > /dev/null
if high lt 0 or low gt 5
  echo "error: a stored level could not be read during the hold"
  quit 1
end
echo "level_time_5_ms = 0.40004"
echo "level_high_5_v = $&high"
echo "level_low_5_v = $&low"
.endc

.end
