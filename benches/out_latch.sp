out_latch: data in both polarities, ole to dout, and supply current with the latch nodes at VHALF


* supplies
* The output latch has its own supply source, so its current is seen alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
vhalf_src vhalf_in 0 {vdd/2}
rhalf vhalf_in vhalf 1k

* column
xpair bl blb vhalf vhalf wl0 wl1 wl2 wl3 0 0 0 0 0 0 0 0 0 0 0 0 dwle dwlo rsn rsnb vss bitline_pair
* blb to the next pair's line, the extracted value in bitline_pair
ccright blb vhalf 0.62f
xpre bl blb rsn rsnb pre wde din vhalf vdd vss precharge
xsa bl blb sl slb iso sae sae_b pend vdd vss sense_amp
xout sl slb ole q dout vddl vss out_latch

* pend: the control's pull-up and the wire with the other seven detectors
xpull pend sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cpend pend 0 10f

* loads: the calibration logic's bridge on q, a kit inverter and 10 fF on dout
cq q 0 5f
xpin dout vss vss vdd vdd pin_b sky130_fd_sc_hd__inv_1
cpin dout 0 10f

* Cycle k starts at 20k ns. Reads in cycles 0, 1, 2 and 5 (rows 0, 1, 3 and 2), a write
* of 0 to row 0 in cycle 3 with ole low, and no access in cycle 4. The word line rises at
* +5 ns, iso falls at +6.35 ns, sae rises at +6.5 ns, iso rises at +7.1 ns and ole at
* +7.5 ns. ole falls at +13.5 ns, before the word line closes and sae and pre return.
* iso stays high through the write.

* word lines at VPP through the driver's output resistance
vwl0 wl0_src 0 pwl(0 0 5n 0 5.5n {vpp} 14n {vpp} 14.5n 0 65n 0 65.5n {vpp} 74n {vpp} 74.5n 0)
vwl1 wl1_src 0 pwl(0 0 25n 0 25.5n {vpp} 34n {vpp} 34.5n 0)
vwl2 wl2_src 0 pwl(0 0 105n 0 105.5n {vpp} 114n {vpp} 114.5n 0)
vwl3 wl3_src 0 pwl(0 0 45n 0 45.5n {vpp} 54n {vpp} 54.5n 0)
vdwle dwle_src 0 pwl(0 0 5n 0 5.5n {vpp} 14n {vpp} 14.5n 0 65n 0 65.5n {vpp} 74n {vpp} 74.5n 0
+ 105n 0 105.5n {vpp} 114n {vpp} 114.5n 0)
vdwlo dwlo_src 0 pwl(0 0 25n 0 25.5n {vpp} 34n {vpp} 34.5n 0 45n 0 45.5n {vpp} 54n {vpp} 54.5n 0)
rwl0 wl0_src wl0 200
rwl1 wl1_src wl1 200
rwl2 wl2_src wl2 200
rwl3 wl3_src wl3 200
rdwle dwle_src dwle 200
rdwlo dwlo_src dwlo 200

* iso from a VPP-level source
* The 200 ohm source and 30 fF stand for the control's level shifter and the other
* isolation gates on the line.
viso iso_src 0 pwl(0 {vpp} 6.35n {vpp} 6.45n 0 7.1n 0 7.2n {vpp} 26.35n {vpp} 26.45n 0 27.1n 0 27.2n {vpp}
+ 46.35n {vpp} 46.45n 0 47.1n 0 47.2n {vpp} 106.35n {vpp} 106.45n 0 107.1n 0 107.2n {vpp})
riso iso_src iso 200
ciso iso 0 30f

* control signals through kit buffers
vpre pre_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 14.8n 0 14.9n {vdd} 24n {vdd} 24.1n 0 34.8n 0 34.9n {vdd}
+ 44n {vdd} 44.1n 0 54.8n 0 54.9n {vdd} 64n {vdd} 64.1n 0 74.8n 0 74.9n {vdd}
+ 104n {vdd} 104.1n 0 114.8n 0 114.9n {vdd})
vsae sae_src 0 pwl(0 0 6.5n 0 6.6n {vdd} 14.3n {vdd} 14.4n 0 26.5n 0 26.6n {vdd} 34.3n {vdd} 34.4n 0
+ 46.5n 0 46.6n {vdd} 54.3n {vdd} 54.4n 0 66.5n 0 66.6n {vdd} 74.3n {vdd} 74.4n 0
+ 106.5n 0 106.6n {vdd} 114.3n {vdd} 114.4n 0)
vsaeb saeb_src 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0 14.3n 0 14.4n {vdd} 26.5n {vdd} 26.6n 0 34.3n 0 34.4n {vdd}
+ 46.5n {vdd} 46.6n 0 54.3n 0 54.4n {vdd} 66.5n {vdd} 66.6n 0 74.3n 0 74.4n {vdd}
+ 106.5n {vdd} 106.6n 0 114.3n 0 114.4n {vdd})
vole ole_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 13.4n {vdd} 13.5n 0 27.5n 0 27.6n {vdd} 33.4n {vdd} 33.5n 0
+ 47.5n 0 47.6n {vdd} 53.4n {vdd} 53.5n 0 107.5n 0 107.6n {vdd} 113.4n {vdd} 113.5n 0)
vwde wde_src 0 pwl(0 0 65n 0 65.1n {vdd} 74.3n {vdd} 74.4n 0)
vdin din_src 0 0
xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4
xbole ole_src vss vss vdd vdd ole_drv sky130_fd_sc_hd__buf_4
xbwde wde_src vss vss vdd vdd wde sky130_fd_sc_hd__buf_4
xbdin din_src vss vss vdd vdd din sky130_fd_sc_hd__buf_4

* ole wire to the last of eight latches, with more capacitance than the taps and the
* other seven latches' gates
role ole_drv ole 200
cole ole 0 16f

* stored data, rows 0 and 1 high and rows 2 and 3 low, with q at 0
.ic v(xpair.sn0)={vdd} v(xpair.sn1)={vdd} v(xpair.sn2)=0 v(xpair.sn3)=0
.ic v(xout.qt)=0 v(xout.qb)={vdd}

.control
set num_threads=1
save sl slb ole q dout vdd vddl i(vddl)
tran 20p 120n

* A failed measure keeps its preset and is caught below.
foreach name supply q0 q1 q2 q3 q4 q5 d0 d1 d2 d3 d4 d5 t0 t1 t2 t5 i_vhalf i_vhalf_zero i_write
  let $name = 1e6
end
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
meas tran q0 find v(q) at=19n > /dev/null
meas tran q1 find v(q) at=39n > /dev/null
meas tran q2 find v(q) at=59n > /dev/null
meas tran q3 find v(q) at=79n > /dev/null
meas tran q4 find v(q) at=99n > /dev/null
meas tran q5 find v(q) at=119n > /dev/null
meas tran d0 find v(dout) at=19n > /dev/null
meas tran d1 find v(dout) at=39n > /dev/null
meas tran d2 find v(dout) at=59n > /dev/null
meas tran d3 find v(dout) at=79n > /dev/null
meas tran d4 find v(dout) at=99n > /dev/null
meas tran d5 find v(dout) at=119n > /dev/null
meas tran t0 trig v(ole) val=$&half rise=1 targ v(dout) val=$&half rise=1 > /dev/null
meas tran t1 trig v(ole) val=$&half rise=2 targ v(dout) val=$&half fall=1 > /dev/null
meas tran t2 trig v(ole) val=$&half rise=3 targ v(dout) val=$&half rise=2 > /dev/null
meas tran t5 trig v(ole) val=$&half rise=4 targ v(dout) val=$&half fall=2 > /dev/null

* supply current of the latch: latch nodes at VHALF with ole low, holding 1 and then 0,
* and at the rails during the write with ole low
* The latch holds a 1 in the first window and a 0 in the second, after the read of
* row 1, and each state leaks through different devices.
meas tran i_vhalf avg i(vddl) from=85n to=100n > /dev/null
meas tran i_vhalf_zero avg i(vddl) from=37n to=43n > /dev/null
meas tran i_write avg i(vddl) from=70n to=74n > /dev/null

if supply > 1e5 or q0 > 1e5 or q1 > 1e5 or q2 > 1e5 or q3 > 1e5 or q4 > 1e5 or q5 > 1e5
  echo out_latch: a measure failed
  quit 1
end
if d0 > 1e5 or d1 > 1e5 or d2 > 1e5 or d3 > 1e5 or d4 > 1e5 or d5 > 1e5
  echo out_latch: a measure failed
  quit 1
end
if t0 > 1e5 or t1 > 1e5 or t2 > 1e5 or t5 > 1e5 or i_vhalf > 1e5 or i_vhalf_zero > 1e5 or i_write > 1e5
  echo out_latch: a measure failed
  quit 1
end

* expected q and dout: 1 0 1 1 1 0
let errors = (q0 lt half) + (q1 gt half) + (q2 lt half) + (q3 lt half) + (q4 lt half) + (q5 gt half)
let errors = errors + (d0 lt half) + (d1 gt half) + (d2 lt half) + (d3 lt half) + (d4 lt half) + (d5 gt half)
let worst = t0
if t1 > worst
  let worst = t1
end
if t2 > worst
  let worst = t2
end
if t5 > worst
  let worst = t5
end
let ole_to_dout_ns = worst*1e9
let idd_vhalf_one_na = -i_vhalf*1e9
let idd_vhalf_zero_na = -i_vhalf_zero*1e9
let idd_vhalf_na = idd_vhalf_one_na
if idd_vhalf_zero_na > idd_vhalf_na
  let idd_vhalf_na = idd_vhalf_zero_na
end
let idd_write_na = -i_write*1e9
echo out_errors = $&errors
echo ole_to_dout_ns = $&ole_to_dout_ns
echo idd_vhalf_one_na = $&idd_vhalf_one_na
echo idd_vhalf_zero_na = $&idd_vhalf_zero_na
echo idd_vhalf_na = $&idd_vhalf_na
echo idd_write_na = $&idd_write_na
.endc
.end
