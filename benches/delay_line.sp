delay_line: trim range, monotonicity, static current and bias start-up

* The supply ramps from 0 at 2 ns to vdd at 12 ns. The delay is taken on the second input
* pulse, which starts 10 ns after the first one ends, so every figure includes the reset.
* Edges are counted from 59 ns on, because out can pulse once while the supply ramps and
* the slow-range loads lag the precharge.
.include spice/delay_line.spice

.param fastsel=1 b3=0 b2=0 b1=0 b0=0

* supplies
vdut vdut 0 pwl(0 0 2n 0 12n {vdd})
rdut vdut vdd 1
vaux vaux 0 pwl(0 0 2n 0 12n {vdd})
raux vaux vdda 1
cdec vdd 0 1p
cdeca vdda 0 1p

* static trim and range levels from logic at vdd
vfast fastsrc 0 pwl(0 0 2n 0 12n {fastsel*vdd})
rfast fastsrc fast 1k
vt3 t3src 0 pwl(0 0 2n 0 12n {b3*vdd})
rt3 t3src t3 1k
vt2 t2src 0 pwl(0 0 2n 0 12n {b2*vdd})
rt2 t2src t2 1k
vt1 t1src 0 pwl(0 0 2n 0 12n {b1*vdd})
rt1 t1src t1 1k
vt0 t0src 0 pwl(0 0 2n 0 12n {b0*vdd})
rt0 t0src t0 1k

* dl_in from a kit buffer, two accesses
* The second stays high long enough for the ramp of slow code 15 to reach ground at
* ss_1v62_0C, about 32 ns, so the current taken at its end is static.
vpulse pulse 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 115n {vdd} 115.1n 0)
rpulse pulse pulse_r 100
xdrive pulse_r 0 0 vdda vdda in sky130_fd_sc_hd__buf_2

xdut in out t3 t2 t1 t0 fast vdd 0 delay_line

* control input load
xload out 0 0 vdda vdda load_out sky130_fd_sc_hd__buf_2
cload out 0 5f
cload_out load_out 0 2f

.options method=gear
.save v(in) v(out) v(vdd) v(xdut.vbn) i(vdut)

.control
set num_threads=1
let failed = 0
let delay = vector(32)
let istatic = 0
let index = 0
let settle = -1

foreach mode 1 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit3 = floor($code/8)
    let bit2 = floor($code/4) - 2*floor($code/8)
    let bit1 = floor($code/2) - 2*floor($code/4)
    let bit0 = $code - 2*floor($code/2)
    alterparam fastsel = $mode
    alterparam b3 = $&bit3
    alterparam b2 = $&bit2
    alterparam b1 = $&bit1
    alterparam b0 = $&bit0
    reset
    tran 5p 116n 0 20p

    * sentinels, since a failed measure keeps its old value
    let vsup = -1
    let tdelay = -1
    let ilow = 1
    let ihigh = 1
    meas tran vsup find v(vdd) at=29n > /dev/null
    let vmid = vsup/2
    meas tran tdelay trig v(in) val=$&vmid td=59n rise=1 targ v(out) val=$&vmid td=59n rise=1 > /dev/null
    meas tran ilow avg i(vdut) from=25n to=29n > /dev/null
    meas tran ihigh avg i(vdut) from=112n to=114.5n > /dev/null
    if vsup lt 0 or tdelay lt 0 or ilow gt 0 or ihigh gt 0
      echo "error: a measure failed at range $mode code $code"
      let failed = failed + 1
    end
    let delay[$&index] = tdelay
    let ilarger = -ilow
    if -ihigh gt ilarger
      let ilarger = -ihigh
    end
    if ilarger gt istatic
      let istatic = ilarger
    end

    * bias start-up, once: the supply at 10% to the bias within 1% of its final value
    if index eq 0
      let tsupply = -1
      let vbias = -1
      let tbias = -1
      let vlow = 0.1*vsup
      meas tran tsupply when v(vdd)=$&vlow rise=1 > /dev/null
      meas tran vbias find v(xdut.vbn) at=29n > /dev/null
      meas tran vbiasmax max v(xdut.vbn) from=0 to=29n > /dev/null
      let vband = 0.99*vbias
      meas tran tbias when v(xdut.vbn)=$&vband rise=last > /dev/null
      if vbiasmax gt 1.01*vbias
        let vband = 1.01*vbias
        meas tran tbias when v(xdut.vbn)=$&vband fall=last > /dev/null
      end
      if tsupply lt 0 or vbias lt 0 or tbias lt 0
        echo "error: the bias start-up measure failed"
        let failed = failed + 1
      end
      let settle = tbias - tsupply
    end
    let index = index + 1
  end
end

if settle le 0
  let failed = failed + 1
end
if failed gt 0
  echo "error: $&failed measures failed, no figures printed"
  quit 1
end

* fast range is delay[0..15], slow range delay[16..31]
let stepfast = 1
let stepslow = 1
let nonmonotonic = 0
let k = 0
while k lt 15
  let sf = delay[k+1] - delay[k]
  let ss = delay[k+17] - delay[k+16]
  if sf lt stepfast
    let stepfast = sf
  end
  if ss lt stepslow
    let stepslow = ss
  end
  if sf le 0
    let nonmonotonic = nonmonotonic + 1
  end
  if ss le 0
    let nonmonotonic = nonmonotonic + 1
  end
  let k = k + 1
end

* every code, for the cut of the fast range at ss_1v62_0C
let k = 0
while k lt 16
  let dk = delay[k]*1e9
  echo d{$&k}_fast_ns = $&dk
  let k = k + 1
end

let d0_fast_ns = delay[0]*1e9
let d15_fast_ns = delay[15]*1e9
let step_fast_ns = stepfast*1e9
let d0_slow_ns = delay[16]*1e9
let d15_slow_ns = delay[31]*1e9
let step_slow_ns = stepslow*1e9
let idd_static_ua = istatic*1e6
let bias_settle_ns = settle*1e9
echo "d0_fast_ns = $&d0_fast_ns"
echo "d15_fast_ns = $&d15_fast_ns"
echo "step_fast_ns = $&step_fast_ns"
echo "d0_slow_ns = $&d0_slow_ns"
echo "d15_slow_ns = $&d15_slow_ns"
echo "step_slow_ns = $&step_slow_ns"
echo "nonmonotonic_steps = $&nonmonotonic"
echo "idd_static_ua = $&idd_static_ua"
echo "bias_settle_ns = $&bias_settle_ns"
.endc

.end
