ormsense drift: sense point against the delay at the calibrated code, calibrated at one end of temperature and supply and read at the other

* supplies
vdd VDD 0 {vdd}
vpp VPP 0 {vpp}
vss VSS 0 0
vhsrc hsrc 0 {vdd/2}
rhalf hsrc VHALF 1k

* the other seven cells on a switching word line
.subckt wordline_load near VHALF VSS
cnear near VSS 4f
rwire near far 200
cfar far VSS 3f
xa0 VHALF far s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 VHALF far s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 VHALF far s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 VHALF far s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4 VHALF far s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5 VHALF far s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6 VHALF far s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cs0 s0 VSS 25f
cs1 s1 VSS 25f
cs2 s2 VSS 25f
cs3 s3 VSS 25f
cs4 s4 VSS 25f
cs5 s5 VSS 25f
cs6 s6 VSS 25f
.ends

* sense-enable lines: wire and the switches of the other seven sense amplifiers
.subckt sense_line near far VSS
rwire near far 50
cwire far VSS 10f
xs0 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xs1 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xs2 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xs3 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xs4 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xs5 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xs6 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
.ends

.subckt sense_line_b near far VDD
rwire near far 50
cwire far VDD 10f
xs0 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xs1 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xs2 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xs3 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xs4 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xs5 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xs6 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
.ends

* stimulus
* Five cycles at 50 MHz, rising edges at 5 + 20k ns, fast range. Cycles 0 and 1 write
* rows 5 and 10, which leaves 0 V in the row 5 cell of pair 0 and a high level in the
* row 10 cell. Cycles 2 and 3 read them at code 15, so the signal develops undisturbed
* and sae gives the delay of code 15. Cycle 4 fires at code 1.
vsclk sclk 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
vsen sen 0 pwl(0 {vdd})
vswe swe 0 pwl(0 {vdd} 25.3n {vdd} 25.4n 0)
vsa3 sa3 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 45.3n 0 45.4n {vdd})
vsa2 sa2 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 25.3n 0 25.4n {vdd} 45.3n {vdd} 45.4n 0)
vsa1 sa1 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 45.3n 0 45.4n {vdd})
vsa0 sa0 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 25.3n 0 25.4n {vdd} 45.3n {vdd} 45.4n 0)
vsd0 sd0 0 pwl(0 {vdd})
rsclk sclk iclk 100
rsen sen ien 100
rswe swe iwe 100
rsa3 sa3 ia3 100
rsa2 sa2 ia2 100
rsa1 sa1 ia1 100
rsa0 sa0 ia0 100
rsd0 sd0 id0 100
xbclk iclk VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_4
xben ien VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xbwe iwe VSS VSS VDD VDD we sky130_fd_sc_hd__buf_2
xba3 ia3 VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2
xba2 ia2 VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_2
xba1 ia1 VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_2
xba0 ia0 VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
xbd0 id0 VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_2

* unused data bits, held low through 1k
rd7 d7 VSS 1k
rd6 d6 VSS 1k
rd5 d5 VSS 1k
rd4 d4 VSS 1k
rd3 d3 VSS 1k
rd2 d2 VSS 1k
rd1 d1 VSS 1k

* trim code: 15, then 1 for cycle 4; fast range
vt3 t3src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
rt3 t3src t3 1k
vt2 t2src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
rt2 t2src t2 1k
vt1 t1src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
rt1 t1src t1 1k
vt0 t0src 0 {vdd}
rt0 t0src t0 1k
vfast fastsrc 0 {vdd}
rfast fastsrc fast 1k

* control and delay line under test
xdut clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dl_out ra3 ra2 ra1 ra0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 pre wl_en dl_in wde sae sae_b ole VDD VSS control
xdelay dl_in dl_out t3 t2 t1 t0 fast VDD VSS delay_line

* word-line driver and word lines
cwa3 ra3 VSS 10f
cwa2 ra2 VSS 10f
cwa1 ra1 VSS 10f
cwa0 ra0 VSS 10f
cwen wl_en VSS 10f
cwd7 rd7 VSS 10f
cwd6 rd6 VSS 10f
cwd5 rd5 VSS 10f
cwd4 rd4 VSS 10f
cwd3 rd3 VSS 10f
cwd2 rd2 VSS 10f
cwd1 rd1 VSS 10f
xwl ra3 ra2 ra1 ra0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo VDD VPP VSS wordline_driver
* Rows 5 and 10 and both dummies switch here and carry the other seven cells. The rows
* that stay low carry their wire and gate capacitance only.
xl5 wl5 VHALF VSS wordline_load
xl10 wl10 VHALF VSS wordline_load
xle dwle VHALF VSS wordline_load
xlo dwlo VHALF VSS wordline_load
cl0 wl0 VSS 14f
cl1 wl1 VSS 14f
cl2 wl2 VSS 14f
cl3 wl3 VSS 14f
cl4 wl4 VSS 14f
cl6 wl6 VSS 14f
cl7 wl7 VSS 14f
cl8 wl8 VSS 14f
cl9 wl9 VSS 14f
cl11 wl11 VSS 14f
cl12 wl12 VSS 14f
cl13 wl13 VSS 14f
cl14 wl14 VSS 14f
cl15 wl15 VSS 14f

* pair 0: cells, reference cells, precharge and sense amplifier
xpair bl blb VHALF VHALF wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo rsn rsnb VSS bitline_pair
* blb to the next pair's line, the extracted value in bitline_pair
ccright blb VHALF 0.62f
xpre bl blb rsn rsnb pre wde rd0 VHALF VDD VSS precharge
xsa bl blb sae_far sae_b_far VDD VSS sense_amp
* output latch inputs
xrl bl VSS VSS VDD VDD bl_out sky130_fd_sc_hd__inv_1
xrr blb VSS VSS VDD VDD blb_out sky130_fd_sc_hd__inv_1

* the other seven pairs' sense enables, precharge and write enable
xsae sae sae_far VSS sense_line
xsaeb sae_b sae_b_far VDD sense_line_b
cpre pre VSS 35f
cwde wde VSS 35f
cole ole VSS 30f

.control
set num_threads=1
save v(VDD) v(wl_en) v(sae_far) v(bl) v(blb)

* Each end: sense points of the stored 0 and the stored 1 (20 mV and 100 mV), and the
* delays of codes 1 and 15, all from the rise of wl_en. A failed measure keeps its
* old value, so each is preset to a value that the checks reject.
let sense = vector(8)
let delay = vector(4)
let failed = 0
let index = 0
foreach end cold hot
  if index = 0
    alterparam vdd = 1.62
    alterparam vpp = 3.3
  else
    alterparam vdd = 1.98
    alterparam vpp = 3.6
  end
  reset
  * reset restores the deck's temperature, so the end's own is set after it
  if index = 0
    option temp = 0
  else
    option temp = 85
  end
  tran 10p 105n 0 50p
  let half = v(VDD)[0]/2
  let diff = v(bl) - v(blb)
  foreach name wl_en_rise2 sae_rise2 wl_en_rise3 sae_rise3 wl_en_rise4 sae_rise4 t20_2 t100_2 t20_3 t100_3
    let $name = -1
  end
  meas tran wl_en_rise2 when v(wl_en)=$&half rise=1 td=44n
  meas tran sae_rise2 when v(sae_far)=$&half rise=1 td=44n
  meas tran wl_en_rise3 when v(wl_en)=$&half rise=1 td=64n
  meas tran sae_rise3 when v(sae_far)=$&half rise=1 td=64n
  meas tran wl_en_rise4 when v(wl_en)=$&half rise=1 td=84n
  meas tran sae_rise4 when v(sae_far)=$&half rise=1 td=84n
  meas tran t20_2 when diff=0.02 rise=1 td=44n
  meas tran t100_2 when diff=0.1 rise=1 td=44n
  meas tran t20_3 when diff=0.02 rise=1 td=64n
  meas tran t100_3 when diff=0.1 rise=1 td=64n
  if wl_en_rise2 < 0 or sae_rise2 < 0 or wl_en_rise3 < 0 or sae_rise3 < 0 or wl_en_rise4 < 0 or sae_rise4 < 0 or t20_2 < 0 or t100_2 < 0 or t20_3 < 0 or t100_3 < 0
    echo "drift: a measure failed at the $end end"
    let failed = failed + 1
  end
  let sense[4*index] = t20_2 - wl_en_rise2
  let sense[4*index + 1] = t100_2 - wl_en_rise2
  let sense[4*index + 2] = t20_3 - wl_en_rise3
  let sense[4*index + 3] = t100_3 - wl_en_rise3
  let delay[2*index] = sae_rise4 - wl_en_rise4
  let delay[2*index + 1] = sae_rise3 - wl_en_rise3
  let index = index + 1
end
if failed > 0
  quit 1
end

* linear trim model from codes 1 and 15 at each end
let step = vector(2)
let step[0] = (delay[1] - delay[0])/14
let step[1] = (delay[3] - delay[2])/14
if step[0] <= 0 or step[1] <= 0
  echo "drift: the trim does not step"
  quit 1
end

* Calibrate at one end: the first code whose sae comes after the latest 100 mV point,
* plus one guard step. Then compare the move of each sense point with the move of that
* code's delay, in steps at the other end. Positive means sae came earlier against the
* signal and ate into the guard.
let drift = vector(8)
let codes = vector(2)
let cal = 0
while cal < 2
  let other = 1 - cal
  let latest = sense[4*cal + 1]
  if sense[4*cal + 3] > latest
    let latest = sense[4*cal + 3]
  end
  let first = ceil((latest - delay[2*cal])/step[cal]) + 1
  if first < 0
    let first = 0
  end
  let code = first + 1
  if code > 15
    let code = 15
  end
  let codes[cal] = code
  let moved = (delay[2*other] + (code - 1)*step[other]) - (delay[2*cal] + (code - 1)*step[cal])
  let j = 0
  while j < 4
    let drift[4*cal + j] = ((sense[4*other + j] - sense[4*cal + j]) - moved)/step[other]
    let j = j + 1
  end
  let cal = cal + 1
end

let drift_to_cold_steps = vecmax(drift[4,7])
let drift_to_hot_steps = vecmax(drift[0,3])
let drift_steps = vecmax(abs(drift))
let code_cal_hot = codes[1]
let code_cal_cold = codes[0]
let step_cold_ns = step[0]*1e9
let step_hot_ns = step[1]*1e9
let sense_cold_ns = vecmax(sense[0,3])*1e9
let sense_hot_ns = vecmax(sense[4,7])*1e9
let d1_cold_ns = delay[0]*1e9
let d1_hot_ns = delay[2]*1e9
echo "drift_steps = $&drift_steps"
echo "drift_to_cold_steps = $&drift_to_cold_steps"
echo "drift_to_hot_steps = $&drift_to_hot_steps"
echo "code_cal_cold = $&code_cal_cold"
echo "code_cal_hot = $&code_cal_hot"
echo "step_cold_ns = $&step_cold_ns"
echo "step_hot_ns = $&step_hot_ns"
echo "sense_cold_ns = $&sense_cold_ns"
echo "sense_hot_ns = $&sense_hot_ns"
echo "d1_cold_ns = $&d1_cold_ns"
echo "d1_hot_ns = $&d1_hot_ns"
.endc
.end
