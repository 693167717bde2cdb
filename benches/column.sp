column: write over a resolved latch, lean at the isolated node, reconnect against the line, resolved detector

.include spice/bitline_pair.spice

.param amp=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf_src vhalf_in 0 {vdd/2}
rhalf vhalf_in vhalf 1k

* column
xpair bl blb vhalf vhalf wl0 wl1 wl2 0 wl4 0 wl6 0 0 0 0 0 0 0 0 0 dwle dwlo rsn rsnb vss bitline_pair
* blb to the next pair's line, the extracted value in bitline_pair
ccright blb vhalf 0.62f
xpre bl blb rsn rsnb pre wde din vhalf vdd vss precharge
xsa bl blb sl slb iso sae sae_b pend vdd vss sense_amp

* output latch on the latch nodes as load, closed
xout sl slb vss q dout vdd vss out_latch
cq q 0 5f
cdout dout 0 5f

* pend: the control's pull-up, the wire with the other seven detectors, its receiver
xpull pend sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cpend pend 0 10f
xpend_rx pend vss vss vdd vdd pend_b sky130_fd_sc_hd__inv_1

* Cycle k starts at 4 + 20k ns with pre falling, the word line at +1 ns and sae at +2 ns.
* Cycle 0 reads row 2 with no cell signal. Cycles 1, 2, 5 and 6 write rows 1 and 0, with
* iso held high and the write data arriving at +4 ns, after the latch has resolved the
* old data on the lines. Cycles 3, 4, 7 and 8 read them back. In the reads iso falls at
* +1.85 ns and rises at +2.5 ns, when the latch holds about 80% of the rails at
* ss_1v62_0C.
* Cycles 9 and 10 read row 4 (a stored 1) and row 6 (a stored 0) but cut at +0.15 ns,
* before the word line rises at +0.3 ns. A step on sl and slb then sets the latch against
* the cell, whose full share is on the line when iso rises at +2.4 ns, 0.1 ns earlier
* than in the reads, so the slow corners reconnect a latch short of 80% of the rails.

* word lines at VPP through the driver's output resistance
vwl0 wl0_src 0 pwl(0 0 45n 0 45.5n {vpp} 54n {vpp} 54.5n 0 85n 0 85.5n {vpp} 94n {vpp} 94.5n 0
+ 125n 0 125.5n {vpp} 134n {vpp} 134.5n 0 165n 0 165.5n {vpp} 174n {vpp} 174.5n 0)
vwl1 wl1_src 0 pwl(0 0 25n 0 25.5n {vpp} 34n {vpp} 34.5n 0 65n 0 65.5n {vpp} 74n {vpp} 74.5n 0
+ 105n 0 105.5n {vpp} 114n {vpp} 114.5n 0 145n 0 145.5n {vpp} 154n {vpp} 154.5n 0)
vwl2 wl2_src 0 pwl(0 0 5n 0 5.5n {vpp} 14n {vpp} 14.5n 0)
vwl4 wl4_src 0 pwl(0 0 184.3n 0 184.8n {vpp} 193.5n {vpp} 194n 0)
vwl6 wl6_src 0 pwl(0 0 204.3n 0 204.8n {vpp} 213.5n {vpp} 214n 0)
vdwle dwle_src 0 pwl(0 0 5n 0 5.5n {vpp} 14n {vpp} 14.5n 0 45n 0 45.5n {vpp} 54n {vpp} 54.5n 0
+ 85n 0 85.5n {vpp} 94n {vpp} 94.5n 0 125n 0 125.5n {vpp} 134n {vpp} 134.5n 0
+ 165n 0 165.5n {vpp} 174n {vpp} 174.5n 0 184.3n 0 184.8n {vpp} 193.5n {vpp} 194n 0
+ 204.3n 0 204.8n {vpp} 213.5n {vpp} 214n 0)
vdwlo dwlo_src 0 pwl(0 0 25n 0 25.5n {vpp} 34n {vpp} 34.5n 0 65n 0 65.5n {vpp} 74n {vpp} 74.5n 0
+ 105n 0 105.5n {vpp} 114n {vpp} 114.5n 0 145n 0 145.5n {vpp} 154n {vpp} 154.5n 0)
rwl0 wl0_src wl0 200
rwl1 wl1_src wl1 200
rwl2 wl2_src wl2 200
rwl4 wl4_src wl4 200
rwl6 wl6_src wl6 200
rdwle dwle_src dwle 200
rdwlo dwlo_src dwlo 200

* iso from a VPP-level source
* The 200 ohm source and 30 fF stand for the control's level shifter and the other
* isolation gates on the line. iso stays high through the write cycles.
viso iso_src 0 pwl(0 {vpp} 5.85n {vpp} 5.95n 0 6.5n 0 6.6n {vpp}
+ 65.85n {vpp} 65.95n 0 66.5n 0 66.6n {vpp} 85.85n {vpp} 85.95n 0 86.5n 0 86.6n {vpp}
+ 145.85n {vpp} 145.95n 0 146.5n 0 146.6n {vpp} 165.85n {vpp} 165.95n 0 166.5n 0 166.6n {vpp}
+ 184.15n {vpp} 184.25n 0 186.4n 0 186.5n {vpp} 204.15n {vpp} 204.25n 0 206.4n 0 206.5n {vpp})
riso iso_src iso 200
ciso iso 0 30f

* control signals through kit buffers
vpre pre_src 0 pulse({vdd} 0 4n 0.1n 0.1n 10.8n 20n)
vsae sae_src 0 pulse(0 {vdd} 6n 0.1n 0.1n 8.3n 20n)
vsaeb saeb_src 0 pulse({vdd} 0 6n 0.1n 0.1n 8.3n 20n)
vwde wde_src 0 pwl(0 0 28n 0 28.1n {vdd} 34.4n {vdd} 34.5n 0 48n 0 48.1n {vdd} 54.4n {vdd} 54.5n 0
+ 108n 0 108.1n {vdd} 114.4n {vdd} 114.5n 0 128n 0 128.1n {vdd} 134.4n {vdd} 134.5n 0)
vdin din_src 0 pwl(0 0 28n 0 28.1n {vdd} 108n {vdd} 108.1n 0)
xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
* sae_b drives the wide pfet switch, so it takes a larger buffer to stay with sae
xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_8
xbwde wde_src vss vss vdd vdd wde sky130_fd_sc_hd__buf_4
xbdin din_src vss vss vdd vdd din sky130_fd_sc_hd__buf_4

* lean step, injected equally and oppositely on the lines after precharge
vinjp injp_src 0 pwl(0 0 4.4n 0 4.5n {amp/2} 14n {amp/2} 14.1n 0)
vinjn injn_src 0 pwl(0 0 4.4n 0 4.5n {-amp/2} 14n {-amp/2} 14.1n 0)
rinjp injp_src injp 1k
rinjn injn_src injn 1k
cinjp injp bl 2f
cinjn injn blb 2f

* setting step on the isolated nodes in cycles 9 and 10, about 0.35 V of differential
* Cycle 9 sets a 0 against the stored 1, cycle 10 a 1 against the stored 0. Each step
* returns slowly during precharge, with iso high.
vsetp setp_src 0 pwl(0 0 184.3n 0 184.4n -1 194n -1 196n 0 204.3n 0 204.4n 1)
vsetn setn_src 0 pwl(0 0 184.3n 0 184.4n 1 194n 1 196n 0 204.3n 0 204.4n -1)
rsetp setp_src setp 1k
rsetn setn_src setn 1k
csetp setp sl 2f
csetn setn slb 2f

* stored data: row 0 holds 0, row 1 holds 0 on bl (its cell high), row 2 no signal,
* row 4 a full 1 and row 6 a full 0
.ic v(xpair.sn0)=0 v(xpair.sn1)={vdd} v(xpair.sn2)={vdd/2} v(xpair.sn4)={vdd} v(xpair.sn6)=0

.control
set num_threads=1
save bl blb sl slb sae pend iso vdd

* whole sequence, and the first lean point
tran 20p 214n
let diff = v(sl) - v(slb)
let swing = abs(diff)
let line = v(bl) - v(blb)
foreach name supply step0 lean0 old1 old2 old5 old6 read3 read4 read7 read8
  let $name = 1e6
end
foreach name set9 set10 held9 held10 line9 line10
  let $name = 1e6
end
meas tran supply find v(vdd) at=1n
meas tran step0 find diff at=5.8n
meas tran lean0 find diff at=8.5n
meas tran old1 find diff at=27.9n
meas tran old2 find diff at=47.9n
meas tran old5 find diff at=107.9n
meas tran old6 find diff at=127.9n
meas tran read3 find diff at=73.5n
meas tran read4 find diff at=93.5n
meas tran read7 find diff at=153.5n
meas tran read8 find diff at=173.5n
meas tran set9 find diff at=186.35n
meas tran set10 find diff at=206.35n
meas tran line9 find line at=186.35n
meas tran line10 find line at=206.35n
meas tran held9 find diff at=193.5n
meas tran held10 find diff at=213.5n
let half = supply/2
if supply > 1e5 or step0 > 1e5 or lean0 > 1e5 or old1 > 1e5 or old2 > 1e5 or old5 > 1e5 or old6 > 1e5
  echo column: a measure failed
  quit 1
end
if read3 > 1e5 or read4 > 1e5 or read7 > 1e5 or read8 > 1e5
  echo column: a measure failed
  quit 1
end
if set9 > 1e5 or set10 > 1e5 or held9 > 1e5 or held10 > 1e5 or line9 > 1e5 or line10 > 1e5
  echo column: a measure failed
  quit 1
end

* The write test only means something if the latch had resolved before the write.
* Cycles 1 and 2 find the initial 0; cycles 5 and 6 find what cycles 1 and 2 left.
if old1 > -0.8*supply or old2 > -0.8*supply or abs(old5) < 0.8*supply or abs(old6) < 0.8*supply
  echo column: latch did not resolve the old data before the write
  quit 1
end
let failed = (read3 lt 0) + (read4 lt 0) + (read7 gt 0) + (read8 gt 0)
set write_failures = "$&failed"

* reconnect against the line
* The latch must have taken the set decision when iso rises, and the line must carry
* the cell's share against it, or the test proves nothing.
if set9 > -0.5*supply or set10 < 0.5*supply
  echo column: the set latch had not resolved when iso rose
  quit 1
end
if line9 < 0.1 or line10 > -0.1
  echo column: the line carried no opposite share at reconnect
  quit 1
end
let flips = (held9 gt 0) + (held10 lt 0)
set reconnect_failures = "$&flips"
let swing9 = 100*abs(set9)/supply
let swing10 = 100*abs(set10)/supply
let swing_pct = swing9
if swing10 < swing_pct
  let swing_pct = swing10
end
let line_mv = 1000*abs(line9)
if abs(line10) < abs(line9)
  let line_mv = 1000*abs(line10)
end
set reconnect_swing = "$&swing_pct"
set reconnect_line = "$&line_mv"

* resolved detector
* The low latch node, in percent of VDD, when pend rises through VDD/2, the worst over
* the signal reads. The write cycles are left out because the latch stays on the lines.
let release = -1e6
foreach start 64n 84n 144n 164n 184n 204n
  let low_sl = 1e6
  let low_slb = 1e6
  meas tran low_sl find v(sl) when v(pend)=half rise=1 td=$start
  meas tran low_slb find v(slb) when v(pend)=half rise=1 td=$start
  if low_sl > 1e5 or low_slb > 1e5
    echo column: pend did not rise in the read from $start
    quit 1
  end
  let low = low_sl
  if low_slb < low
    let low = low_slb
  end
  if 100*low/supply > release
    let release = 100*low/supply
  end
end
set pend_release = "$&release"

* sense time on the isolated node, sae at VDD/2 to 80% of the rails, reads 3 and 4
let sense = -1e6
foreach start 64n 84n
  let t_sense = 1e6
  meas tran t_sense trig v(sae) val=half rise=1 td=$start targ swing val=1.6*half rise=1 td=$start
  if t_sense > 1e5
    echo column: the latch did not resolve in the read from $start
    quit 1
  end
  if t_sense > sense
    let sense = t_sense
  end
end
let sense_ps = sense*1e12
set sense_time = "$&sense_ps"

* lean bisection on the injected step
* Each tran opens a new plot, so the state is kept in variables. A failed measure
* leaves its preset 1e6 in place and stops the run.
set lo = -1.5
set hi = 1.5
set seen_lo = 0
set seen_hi = 0
let step = step0
let decision = lean0
set amp_now = 0
set first = 1
repeat 12
  if $first = 0
    alterparam amp = $amp_now
    reset
    tran 20p 8.6n
    let diff = v(sl) - v(slb)
    let step = 1e6
    let decision = 1e6
    meas tran step find diff at=5.8n
    meas tran decision find diff at=8.5n
    if step > 1e5 or decision > 1e5
      echo column: a measure failed
      quit 1
    end
  end
  if decision > 0
    set hi = $amp_now
    set dhi = "$&step"
    set seen_hi = 1
  else
    set lo = $amp_now
    set dlo = "$&step"
    set seen_lo = 1
  end
  let mid = ($lo + $hi)/2
  set amp_now = "$&mid"
  set first = 0
end

if $seen_lo = 0 or $seen_hi = 0
  echo column: the lean lies outside the injected range
  quit 1
end

let lean = 500*($dlo + $dhi)
echo write_errors = $write_failures
echo reconnect_flips = $reconnect_failures
echo reconnect_swing_pct = $reconnect_swing
echo reconnect_line_mv = $reconnect_line
echo pend_release_pct = $pend_release
echo sense_ps = $sense_time
echo lean_mv = $&lean
.endc
.end
