latch_offset: sense-amplifier input offset with the isolation devices, by bisection on the input step

.param cbl=31f cs=25f amp=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* latch and its loads
* Each line carries the bit-line and the opened cell, lumped. The output latch's
* receivers load sl and slb, and pend carries the control's pull-up.
xsa bl blb sl slb iso sae sae_b pend vdd vss sense_amp
cline_bl bl 0 {cbl + cs}
cline_blb blb 0 {cbl + cs}
xout sl slb vss q dout vdd vss out_latch
cq q 0 5f
cdout dout 0 5f
xpull pend sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cpend pend 0 10f

* iso from a VPP-level source, the cut at 1.5 ns
* The 200 ohm source and 30 fF stand for the control's level shifter and the other
* isolation gates on the line.
viso iso_src 0 pwl(0 {vpp} 1.5n {vpp} 1.6n 0)
riso iso_src iso 200
ciso iso 0 30f

* sense enable through kit buffers, 0.1 ns after the cut
vsae sae_src 0 pwl(0 0 1.6n 0 1.7n {vdd})
vsaeb saeb_src 0 pwl(0 {vdd} 1.6n {vdd} 1.7n 0)
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
* sae_b drives the wide pfet switch, so it takes a larger buffer to stay with sae
xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_8

* input step on the lines, equal and opposite, while iso is still high
vinjp injp_src 0 pwl(0 0 0.5n 0 0.6n {amp/2})
vinjn injn_src 0 pwl(0 0 0.5n 0 0.6n {-amp/2})
rinjp injp_src injp 1k
rinjn injn_src injn 1k
cinjp injp bl 4f
cinjn injn blb 4f

.ic v(bl)={vdd/2} v(blb)={vdd/2} v(sl)={vdd/2} v(slb)={vdd/2}

.control
set num_threads=1
save sl slb

* bisection on the source step
* The step is the latch-node differential just before the cut, so the channel charge
* that the isolation devices leave on sl and slb counts as offset. Each tran opens a
* new plot, so the state is kept in variables. A failed measure leaves its preset 1e6
* in place and stops the run.
set lo = -1.5
set hi = 1.5
set seen_lo = 0
set seen_hi = 0
let mid = 0
repeat 13
  alterparam amp = $&mid
  reset
  tran 10p 3.2n
  let diff = v(sl) - v(slb)
  let step = 1e6
  let decision = 1e6
  meas tran step find diff at=1.45n
  meas tran decision find diff at=3.1n
  if step > 1e5 or decision > 1e5
    echo latch_offset: a measure failed
    quit 1
  end
  if decision > 0
    set hi = "$&mid"
    set dhi = "$&step"
    set seen_hi = 1
  else
    set lo = "$&mid"
    set dlo = "$&step"
    set seen_lo = 1
  end
  let mid = ($lo + $hi)/2
end

if $seen_lo = 0 or $seen_hi = 0
  echo latch_offset: the offset lies outside the injected range
  quit 1
end

* regeneration time constant
* The last run of the search starts within microvolts of the trip point, so its growth
* from 20 mV to 200 mV on sl and slb is the latch's own exponential. A mismatched latch
* balances with its nodes apart, so the growth is taken from the differential it holds
* 0.3 ns after sae starts, and the last crossings are taken.
let d_meta = 1e6
meas tran d_meta find diff at=1.9n
if d_meta > 1e5
  echo latch_offset: a measure failed
  quit 1
end
let grow = abs(v(sl) - v(slb) - d_meta)
let t_small = 1e6
let t_large = 1e6
meas tran t_small when grow=0.02 cross=last
meas tran t_large when grow=0.2 cross=last
if t_small > 1e5 or t_large > 1e5
  echo latch_offset: the last run did not regenerate within the window
  quit 1
end
let tau = 1e12*(t_large - t_small)/ln(10)

let offset = 500*($dlo + $dhi)
echo offset_mv = $&offset
echo tau_ps = $&tau
.endc
.end
