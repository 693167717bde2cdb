latch_offset: sense-amplifier input offset by bisection on the input step

.param cbl=31f cs=25f amp=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* latch and its loads
* Each line carries the bit-line and the opened cell, lumped, which is the slowest case.
xsa bl blb sae sae_b vdd vss sense_amp
cline_bl bl 0 {cbl + cs}
cline_blb blb 0 {cbl + cs}
xload_bl bl vss vss vdd vdd bl_out sky130_fd_sc_hd__inv_1
xload_blb blb vss vss vdd vdd blb_out sky130_fd_sc_hd__inv_1
cload_bl bl_out 0 2f
cload_blb blb_out 0 2f

* sense enable through kit buffers
vsae sae_src 0 pwl(0 0 2n 0 2.1n {vdd})
vsaeb saeb_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4

* input step, equal and opposite, after the lines are released at VHALF
vinjp injp_src 0 pwl(0 0 0.5n 0 0.6n {amp/2})
vinjn injn_src 0 pwl(0 0 0.5n 0 0.6n {-amp/2})
rinjp injp_src injp 1k
rinjn injn_src injn 1k
cinjp injp bl 4f
cinjn injn blb 4f

.ic v(bl)={vdd/2} v(blb)={vdd/2}

.control
set num_threads=1
save bl blb

* bisection on the source step
* Each tran opens a new plot, so the state is kept in variables. A failed measure
* leaves its preset 1e6 in place and stops the run.
set lo = -1.5
set hi = 1.5
set seen_lo = 0
set seen_hi = 0
let mid = 0
repeat 13
  alterparam amp = $&mid
  reset
  tran 10p 4.6n
  let diff = v(bl) - v(blb)
  let step = 1e6
  let decision = 1e6
  meas tran step find diff at=1.9n
  meas tran decision find diff at=4.5n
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

let offset = 500*($dlo + $dhi)
echo offset_mv = $&offset
.endc
.end
