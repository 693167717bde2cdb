column: write over a resolved latch, and the latch lean with no cell signal

.include spice/bitline_pair.spice

.param amp=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf_src vhalf_in 0 {vdd/2}
rhalf vhalf_in vhalf 1k

* column
xpair bl blb vhalf vhalf wl0 wl1 wl2 0 0 0 0 0 0 0 0 0 0 0 0 0 dwle dwlo rsn rsnb vss bitline_pair
* blb to the next pair's line, the extracted value in bitline_pair
ccright blb vhalf 0.62f
xpre bl blb rsn rsnb pre wde din vhalf vdd vss precharge
xsa bl blb sae sae_b vdd vss sense_amp

* output latch inputs as load
xload_bl bl vss vss vdd vdd bl_out sky130_fd_sc_hd__inv_1
xload_blb blb vss vss vdd vdd blb_out sky130_fd_sc_hd__inv_1
cload_bl bl_out 0 2f
cload_blb blb_out 0 2f

* Cycle k accesses from 4 + 20k ns, with the word line at +1 ns and sae at +2 ns. The
* drawn core3's 41 fF lines slow the latch, so sae comes early enough that it has fully
* resolved the old data 1.9 ns later, when the write data arrives.
* Cycle 0 reads row 2 with no cell signal. Cycles 1, 2, 5 and 6 write rows 1 and 0
* with the new data arriving at +4 ns, after the latch has resolved the old data.
* Cycles 3, 4, 7 and 8 read them back.

* word lines at VPP through the driver's output resistance
vwl0 wl0_src 0 pulse(0 {vpp} 45n 0.5n 0.5n 8.5n 40n)
vwl1 wl1_src 0 pulse(0 {vpp} 25n 0.5n 0.5n 8.5n 40n)
vwl2 wl2_src 0 pwl(0 0 5n 0 5.5n {vpp} 14n {vpp} 14.5n 0)
vdwle dwle_src 0 pulse(0 {vpp} 5n 0.5n 0.5n 8.5n 40n)
vdwlo dwlo_src 0 pulse(0 {vpp} 25n 0.5n 0.5n 8.5n 40n)
rwl0 wl0_src wl0 200
rwl1 wl1_src wl1 200
rwl2 wl2_src wl2 200
rdwle dwle_src dwle 200
rdwlo dwlo_src dwlo 200

* control signals through kit buffers
vpre pre_src 0 pulse({vdd} 0 4n 0.1n 0.1n 10.8n 20n)
vsae sae_src 0 pulse(0 {vdd} 6n 0.1n 0.1n 8.3n 20n)
vsaeb saeb_src 0 pulse({vdd} 0 6n 0.1n 0.1n 8.3n 20n)
vwde wde_src 0 pwl(0 0 28n 0 28.1n {vdd} 34.4n {vdd} 34.5n 0 48n 0 48.1n {vdd} 54.4n {vdd} 54.5n 0
+ 108n 0 108.1n {vdd} 114.4n {vdd} 114.5n 0 128n 0 128.1n {vdd} 134.4n {vdd} 134.5n 0)
vdin din_src 0 pwl(0 0 28n 0 28.1n {vdd} 108n {vdd} 108.1n 0)
xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4
xbwde wde_src vss vss vdd vdd wde sky130_fd_sc_hd__buf_4
xbdin din_src vss vss vdd vdd din sky130_fd_sc_hd__buf_4

* lean step, injected equally and oppositely after precharge
vinjp injp_src 0 pwl(0 0 4.4n 0 4.5n {amp/2} 14n {amp/2} 14.1n 0)
vinjn injn_src 0 pwl(0 0 4.4n 0 4.5n {-amp/2} 14n {-amp/2} 14.1n 0)
rinjp injp_src injp 1k
rinjn injn_src injn 1k
cinjp injp bl 2f
cinjn injn blb 2f

* old data: row 0 holds 0, row 1 holds 0 on bl (its cell high), row 2 no signal
.ic v(xpair.sn0)=0 v(xpair.sn1)={vdd} v(xpair.sn2)={vdd/2}

.control
set num_threads=1
save bl blb vdd

* write test and the first lean point
tran 20p 174n
let diff = v(bl) - v(blb)
foreach name supply step0 lean0 old1 old2 old5 old6 read3 read4 read7 read8
  let $name = 1e6
end
meas tran supply find v(vdd) at=1n
meas tran step0 find diff at=4.9n
meas tran lean0 find diff at=8.5n
meas tran old1 find diff at=27.9n
meas tran old2 find diff at=47.9n
meas tran old5 find diff at=107.9n
meas tran old6 find diff at=127.9n
meas tran read3 find v(bl) at=73.5n
meas tran read4 find v(bl) at=93.5n
meas tran read7 find v(bl) at=153.5n
meas tran read8 find v(bl) at=173.5n
let half = supply/2
if supply > 1e5 or step0 > 1e5 or lean0 > 1e5 or old1 > 1e5 or old2 > 1e5 or old5 > 1e5 or old6 > 1e5
  echo column: a measure failed
  quit 1
end
if read3 > 1e5 or read4 > 1e5 or read7 > 1e5 or read8 > 1e5
  echo column: a measure failed
  quit 1
end

* The write test only means something if the latch had resolved before the write.
* Cycles 1 and 2 find the initial 0; cycles 5 and 6 find what cycles 1 and 2 left.
if old1 > -0.8*supply or old2 > -0.8*supply or abs(old5) < 0.8*supply or abs(old6) < 0.8*supply
  echo column: latch did not resolve the old data before the write
  quit 1
end
let failed = (read3 lt half) + (read4 lt half) + (read7 gt half) + (read8 gt half)
set write_failures = "$&failed"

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
    let diff = v(bl) - v(blb)
    let step = 1e6
    let decision = 1e6
    meas tran step find diff at=4.9n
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
echo lean_mv = $&lean
.endc
.end
