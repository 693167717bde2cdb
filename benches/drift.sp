ormsense drift: calibration by the macro's rule at one end of temperature and supply, reads at the other

* supplies
vdd VDD 0 {vdd}
vpp VPP 0 {vpp}
vss VSS 0 0
vhsrc hsrc 0 {vdd/2}
rhalf hsrc VHALF 1k

* the other cells on a switching word line
.subckt wordline_load near VHALF VSS
cnear near VSS 4f
rwire near far 200
cfar far VSS 3f
xa0 VHALF far s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 VHALF far s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 VHALF far s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 VHALF far s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4 VHALF far s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5 VHALF far s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6 VHALF far s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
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

* iso line: wire and the isolation gates of the other seven sense amplifiers
.subckt iso_line near far VHALF VSS
rwire near far 175
cwire far VSS 8f
xi0 VHALF far VHALF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xi1 VHALF far VHALF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xi2 VHALF far VHALF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xi3 VHALF far VHALF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xi4 VHALF far VHALF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xi5 VHALF far VHALF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xi6 VHALF far VHALF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
.ends

* pend: wire and the resolved detectors of the other seven latches
* They read pair 0's latch nodes, so pend rises when pair 0 resolves.
.subckt pend_line pend sl slb VSS
cwire pend VSS 8f
xd0a1 pend sl d0a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0a2 d0a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0b1 pend slb d0b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0b2 d0b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1a1 pend sl d1a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1a2 d1a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1b1 pend slb d1b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1b2 d1b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2a1 pend sl d2a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2a2 d2a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2b1 pend slb d2b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2b2 d2b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3a1 pend sl d3a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3a2 d3a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3b1 pend slb d3b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3b2 d3b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4a1 pend sl d4a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4a2 d4a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4b1 pend slb d4b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4b2 d4b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5a1 pend sl d5a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5a2 d5a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5b1 pend slb d5b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5b2 d5b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6a1 pend sl d6a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6a2 d6a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6b1 pend slb d6b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6b2 d6b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* stimulus
* Cycles 0 and 1 (rising edges at 5 and 25 ns) write rows 5 and 10, which leaves 0 V in
* the row 5 cell of pair 0 and a high level in the row 10 cell. Cycles 2 and 3 read them
* at fast code 8, so the pair's signal develops undisturbed past every code that the
* search can keep here. Eight short cycles from 85 ns, 12 ns apart, then read row 10 at
* fast codes 0 to 7 and give each code's cut.
vsclk sclk 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0
+ 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0
+ 85.1n {vdd} 91n {vdd} 91.1n 0 97n 0 97.1n {vdd} 103n {vdd} 103.1n 0 109n 0
+ 109.1n {vdd} 115n {vdd} 115.1n 0 121n 0 121.1n {vdd} 127n {vdd} 127.1n 0 133n 0
+ 133.1n {vdd} 139n {vdd} 139.1n 0 145n 0 145.1n {vdd} 151n {vdd} 151.1n 0 157n 0
+ 157.1n {vdd} 163n {vdd} 163.1n 0 169n 0 169.1n {vdd} 175n {vdd} 175.1n 0)
vsen sen 0 {vdd}
vswe swe 0 pwl(0 {vdd} 25.3n {vdd} 25.4n 0)
vsa3 sa3 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 45.3n 0 45.4n {vdd})
vsa2 sa2 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 25.3n 0 25.4n {vdd} 45.3n {vdd} 45.4n 0)
vsa1 sa1 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 45.3n 0 45.4n {vdd})
vsa0 sa0 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 25.3n 0 25.4n {vdd} 45.3n {vdd} 45.4n 0)
vsd0 sd0 0 {vdd}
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

* trim code: 8 for the first four cycles, then 0 to 7, each set in the low phase before
* its access; fast range
vt3 t3src 0 pwl(0 {vdd} 82n {vdd} 82.1n 0)
rt3 t3src t3 1k
vt2 t2src 0 pwl(0 0 130n 0 130.1n {vdd})
rt2 t2src t2 1k
vt1 t1src 0 pwl(0 0 106n 0 106.1n {vdd} 130n {vdd} 130.1n 0 154n 0 154.1n {vdd})
rt1 t1src t1 1k
vt0 t0src 0 pwl(0 0 94n 0 94.1n {vdd} 106n {vdd} 106.1n 0 118n 0 118.1n {vdd} 130n {vdd} 130.1n 0 142n 0 142.1n {vdd} 154n {vdd} 154.1n 0 166n 0 166.1n {vdd})
rt0 t0src t0 1k
vfast fastsrc 0 {vdd}
rfast fastsrc fast 1k

* control and delay line under test
xdut clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dl_out pend ra3 ra2 ra1 ra0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 pre wl_en dl_in wde iso sae sae_b ole VDD VPP VSS control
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

* pair 0: cells, reference cells, precharge, sense amplifier and output latch
xpair bl blb VHALF VHALF wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo rsn rsnb VSS bitline_pair
* blb to the next pair's line, the extracted value in bitline_pair
ccright blb VHALF 0.62f
xpre bl blb rsn rsnb pre wde rd0 VHALF VDD VSS precharge
xsa bl blb sl slb iso_far sae_far sae_b_far pend VDD VSS sense_amp
xout sl slb ole q0 dout0 VDD VSS out_latch
cq0 q0 VSS 5f
xpin dout0 VSS VSS VDD VDD pin0 sky130_fd_sc_hd__inv_1
cpin dout0 VSS 10f

* threshold fixtures
* An access device with a stored 0 (source at 0 V), one with a stored 1 (source at
* VHALF) and an isolation device between two VHALF-level nodes, their gates on one
* ramp that lasts the whole run, so the gate's displacement current stays near 1 nA.
* The gate voltage at which each passes 0.1 uA times W/L is its threshold, and the
* word line and iso are compared with it.
vramp ramp_source 0 pwl(0 0 185n 3)
rramp ramp_source ramp 1k
vzero zero_drain 0 {vdd/2}
vzero_meter zero_source 0 0
xzero zero_drain ramp zero_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
vone one_drain 0 {vdd}
vone_meter one_source 0 {vdd/2}
xone one_drain ramp one_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
viso iso_drain 0 {vdd/2 + 0.05}
viso_meter iso_source 0 {vdd/2}
xisolation iso_drain ramp iso_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the other seven pairs' sense enables, iso, pend, precharge and write enable
xsae sae sae_far VSS sense_line
xsaeb sae_b sae_b_far VDD sense_line_b
xiso iso iso_far VHALF VSS iso_line
xpend pend sl slb VSS pend_line
cpre pre VSS 35f
cwde wde VSS 35f
cole ole VSS 30f

.control
set num_threads=1
save v(VDD) v(wl_en) v(iso_far) v(bl) v(blb) v(ramp) i(viso_meter)

* The two ends: cold is 0 C, 1.62 V and VPP 3.3 V, hot is 85 C, 1.98 V and VPP 3.6 V.
* At each end the pair's differential (signed by the data) is taken at the cut of every
* code from 0 to 7, for a stored 0 (cycle 2) and a stored 1 (cycle 3). Each tran opens a
* new plot, so the results are kept in the const plot.
setplot const
let cut = vector(16)
let zero = vector(16)
let one = vector(16)
foreach side 0 1
  if $side = 0
    set end = cold
    alterparam vdd = 1.62
    alterparam vpp = 3.3
  else
    set end = hot
    alterparam vdd = 1.98
    alterparam vpp = 3.6
  end
  reset
  * reset restores the deck's temperature, so each end sets its own after it
  if $side = 0
    option temp = 0
  else
    option temp = 85
  end
  tran 10p 182n 0 50p
  let half = v(VDD)[0]/2
  let diff = v(bl) - v(blb)
  let iisolation = i(viso_meter)
  let iso_vt = -1
  meas tran iso_vt find v(ramp) when iisolation=200n rise=1 > /dev/null
  let rise0 = -1
  let rise1 = -1
  meas tran rise0 when v(wl_en)=$&half rise=1 td=44n > /dev/null
  meas tran rise1 when v(wl_en)=$&half rise=1 td=64n > /dev/null
  if iso_vt < 0 or rise0 < 0 or rise1 < 0
    echo "drift: a measure failed at the $end end"
    quit 1
  end
  foreach code 0 1 2 3 4 5 6 7
    let start = (84 + 12*$code)*1e-9
    let m_rise = -1
    let m_cut = -1
    meas tran m_rise when v(wl_en)=$&half rise=1 td=$&start > /dev/null
    meas tran m_cut when v(iso_far)=$&iso_vt fall=1 td=$&start > /dev/null
    if m_rise < 0 or m_cut < 0 or m_cut < m_rise
      echo "drift: no cut at code $code at the $end end"
      quit 1
    end
    let at0 = rise0 + m_cut - m_rise
    let at1 = rise1 + m_cut - m_rise
    let m_zero = -10
    let m_one = -10
    meas tran m_zero find diff at=$&at0 > /dev/null
    meas tran m_one find diff at=$&at1 > /dev/null
    if m_zero < -5 or m_one < -5
      echo "drift: no differential at code $code at the $end end"
      quit 1
    end
    let index = 8*$side + $code
    let cut_ns = (m_cut - m_rise)*1e9
    let const.cut[index] = cut_ns
    let const.zero[index] = m_zero
    let const.one[index] = m_one
  end
end

* Calibrate as the logic does: the first code whose least differential over the stored
* values beats the 2 mV noise floor, plus one guard step. Then read at the other end at
* that code, with a 36 mV offset (three sigmas of the 12 mV limit) against the data.
let floor = 0.002
let offset = 0.036
let cut = const.cut
let zero = const.zero
let one = const.one
let least = zero
let k = 0
while k < 16
  if one[k] < least[k]
    let least[k] = one[k]
  end
  let k = k + 1
end

let code = vector(2)
let own = vector(2)
let after = vector(2)
let wrong = 0
let side = 0
while side < 2
  let other = 1 - side
  let first = -1
  let c = 7
  while c >= 0
    if least[8*side + c] >= floor
      let first = c
    end
    let c = c - 1
  end
  let cal = first + 1
  if first < 0 or cal > 7
    echo "drift: no first pass within codes 0 to 6"
    quit 1
  end
  let code[side] = cal
  let own[side] = least[8*side + cal]
  let after[side] = least[8*other + cal]
  if zero[8*other + cal] < offset
    let wrong = wrong + 1
  end
  if one[8*other + cal] < offset
    let wrong = wrong + 1
  end
  let side = side + 1
end

let drift_wrong_reads = wrong
let code_cal_cold = code[0]
let code_cal_hot = code[1]
let diff_cal_cold_mv = own[0]*1e3
let diff_cal_hot_mv = own[1]*1e3
let diff_cold_to_hot_mv = after[0]*1e3
let diff_hot_to_cold_mv = after[1]*1e3
let cut0_cold_ns = cut[0]
let cut0_hot_ns = cut[8]
let step_cold_ns = (cut[7] - cut[1])/6
let step_hot_ns = (cut[15] - cut[9])/6
echo "drift_wrong_reads = $&drift_wrong_reads"
echo "code_cal_cold = $&code_cal_cold"
echo "code_cal_hot = $&code_cal_hot"
echo "diff_cal_cold_mv = $&diff_cal_cold_mv"
echo "diff_cal_hot_mv = $&diff_cal_hot_mv"
echo "diff_cold_to_hot_mv = $&diff_cold_to_hot_mv"
echo "diff_hot_to_cold_mv = $&diff_hot_to_cold_mv"
echo "cut0_cold_ns = $&cut0_cold_ns"
echo "cut0_hot_ns = $&cut0_hot_ns"
echo "step_cold_ns = $&step_cold_ns"
echo "step_hot_ns = $&step_hot_ns"
.endc
.end
