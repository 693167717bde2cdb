ormsense control block: access timing, the cut at code 0 against the cell's conduction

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
* Twelve cycles at 50 MHz, rising edges at 5 + 20k ns. Cycles 0 and 1 write rows 5 and
* 10, which leaves 0 V in the row 5 cell of pair 0 and a high level in the row 10 cell.
* Cycles 2 and 3 read them at fast code 7, so the pair develops its signal undisturbed.
* Cycle 4 is idle. Cycles 5 and 6 read at code 0 of the fast and the slow range, cycle 7
* at slow code 1. Cycle 8 writes a 0 into row 5, cycle 9 reads it at fast code 7 and
* cycle 10 at slow code 2 and cycle 11 at fast code 1. Inputs change 0.3 ns after each rising edge, as the
* calibration logic launches them, so the latches' hold is tested too.
vsclk sclk 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
vsen sen 0 pwl(0 {vdd} 65.3n {vdd} 65.4n 0 85.3n 0 85.4n {vdd})
vswe swe 0 pwl(0 {vdd} 25.3n {vdd} 25.4n 0 145.3n 0 145.4n {vdd} 165.3n {vdd} 165.4n 0)
vsa3 sa3 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 45.3n 0 45.4n {vdd} 65.3n {vdd} 65.4n 0 85.3n 0 85.4n {vdd} 105.3n {vdd} 105.4n 0)
vsa2 sa2 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 25.3n 0 25.4n {vdd} 45.3n {vdd} 45.4n 0 65.3n 0 65.4n {vdd} 85.3n {vdd} 85.4n 0 105.3n 0 105.4n {vdd})
vsa1 sa1 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 45.3n 0 45.4n {vdd} 65.3n {vdd} 65.4n 0 85.3n 0 85.4n {vdd} 105.3n {vdd} 105.4n 0)
vsa0 sa0 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 25.3n 0 25.4n {vdd} 45.3n {vdd} 45.4n 0 65.3n 0 65.4n {vdd} 85.3n {vdd} 85.4n 0 105.3n 0 105.4n {vdd})
vsd7 sd7 0 pwl(0 0 145.3n 0 145.4n {vdd})
vsd6 sd6 0 pwl(0 {vdd} 145.3n {vdd} 145.4n 0)
vsd5 sd5 0 pwl(0 0 145.3n 0 145.4n {vdd})
vsd4 sd4 0 pwl(0 {vdd} 145.3n {vdd} 145.4n 0)
vsd3 sd3 0 pwl(0 0 145.3n 0 145.4n {vdd})
vsd2 sd2 0 pwl(0 {vdd} 145.3n {vdd} 145.4n 0)
vsd1 sd1 0 pwl(0 0 145.3n 0 145.4n {vdd})
vsd0 sd0 0 pwl(0 {vdd} 145.3n {vdd} 145.4n 0)

rsclk sclk iclk 100
rsen sen ien 100
rswe swe iwe 100
rsa3 sa3 ia3 100
rsa2 sa2 ia2 100
rsa1 sa1 ia1 100
rsa0 sa0 ia0 100
rsd7 sd7 id7 100
rsd6 sd6 id6 100
rsd5 sd5 id5 100
rsd4 sd4 id4 100
rsd3 sd3 id3 100
rsd2 sd2 id2 100
rsd1 sd1 id1 100
rsd0 sd0 id0 100

xbclk iclk VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_4
xben ien VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xbwe iwe VSS VSS VDD VDD we sky130_fd_sc_hd__buf_2
xba3 ia3 VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2
xba2 ia2 VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_2
xba1 ia1 VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_2
xba0 ia0 VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
xbd7 id7 VSS VSS VDD VDD d7 sky130_fd_sc_hd__buf_2
xbd6 id6 VSS VSS VDD VDD d6 sky130_fd_sc_hd__buf_2
xbd5 id5 VSS VSS VDD VDD d5 sky130_fd_sc_hd__buf_2
xbd4 id4 VSS VSS VDD VDD d4 sky130_fd_sc_hd__buf_2
xbd3 id3 VSS VSS VDD VDD d3 sky130_fd_sc_hd__buf_2
xbd2 id2 VSS VSS VDD VDD d2 sky130_fd_sc_hd__buf_2
xbd1 id1 VSS VSS VDD VDD d1 sky130_fd_sc_hd__buf_2
xbd0 id0 VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_2

* trim code and range, static levels through 1k
vt3 t3src 0 0
rt3 t3src t3 1k
vt2 t2src 0 pwl(0 {vdd} 85.3n {vdd} 85.4n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0)
rt2 t2src t2 1k
vt1 t1src 0 pwl(0 {vdd} 85.3n {vdd} 85.4n 0 160n 0 160.1n {vdd} 220n {vdd} 220.1n 0)
rt1 t1src t1 1k
vt0 t0src 0 pwl(0 {vdd} 85.3n {vdd} 85.4n 0 140n 0 140.1n {vdd} 200n {vdd} 200.1n 0 220n 0 220.1n {vdd})
rt0 t0src t0 1k
vfast fastsrc 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 220n 0 220.1n {vdd})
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
vramp ramp_source 0 pwl(0 0 240n 3)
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
save v(VDD) v(clk) v(wl_en) v(pre) v(wde) v(ole) v(sae_far) v(sae_b_far) v(iso_far) v(pend)
save v(xwl.pa1) v(xwl.pa2) v(xwl.pb1) v(xwl.pb2) v(wl5) v(wl10) v(dwle) v(dwlo)
save v(xl5.far) v(xlo.far) v(xl10.far) v(xle.far) v(bl) v(blb) v(sl) v(slb) v(dout0) v(dl_out)
save v(ramp) i(vzero_meter) i(vone_meter) i(viso_meter)
tran 10p 245n 0 20p
let half = v(VDD)[0]/2
let vdd_level = v(VDD)[0]
let swing = abs(v(sl) - v(slb))
let izero = i(vzero_meter)
let ione = i(vone_meter)
let iisolation = i(viso_meter)

* thresholds by the constant-current rule, 0.1 uA times W/L
let zero_vt = -1
let one_vt = -1
let iso_vt = -1
meas tran zero_vt find v(ramp) when izero=42n rise=1 > /dev/null
meas tran one_vt find v(ramp) when ione=42n rise=1 > /dev/null
meas tran iso_vt find v(ramp) when iisolation=200n rise=1 > /dev/null
if zero_vt < 0 or one_vt < 0 or iso_vt < 0
  echo "control: a threshold measure failed"
  quit 1
end

* A measure that fails keeps the value it had, so each is preset to a value that
* the checks below reject, and copied into a vector at once.
let cycles = vector(10)
let failed = 0
let edge = vector(10)

* edges of every access
let clk_rise = -1*unitvec(12)
let clk_fall = -1*unitvec(12)
let wl_en_rise = -1*unitvec(12)
let wl_en_fall = -1*unitvec(12)
let pre_fall = -1*unitvec(12)
let pre_rise = -1*unitvec(12)
let sae_rise = -1*unitvec(12)
let sae_fall = -1*unitvec(12)
let sae_b_fall = -1*unitvec(12)
let sae_b_rise = -1*unitvec(12)
let wl_low = -1*unitvec(12)
let dwl_low = -1*unitvec(12)
foreach c 0 1 2 3 5 6 7 8 9 10 11
  let start = (20*$c + 4)*1e-9
  let middle = (20*$c + 14)*1e-9
  if $c = 1 or $c = 3 or $c = 5
    set row = xl10.far
    set dummy = xle.far
  else
    set row = xl5.far
    set dummy = xlo.far
  end
  foreach name m_clk_rise m_clk_fall m_wl_en_rise m_wl_en_fall m_pre_fall m_pre_rise m_sae_rise m_sae_fall m_sae_b_fall m_sae_b_rise m_wl_low m_dwl_low
    let $name = -1
  end
  meas tran m_clk_rise when v(clk)=$&half rise=1 td=$&start > /dev/null
  meas tran m_clk_fall when v(clk)=$&half fall=1 td=$&middle > /dev/null
  meas tran m_wl_en_rise when v(wl_en)=$&half rise=1 td=$&start > /dev/null
  meas tran m_wl_en_fall when v(wl_en)=$&half fall=1 td=$&middle > /dev/null
  meas tran m_pre_fall when v(pre)=$&half fall=1 td=$&start > /dev/null
  meas tran m_pre_rise when v(pre)=$&half rise=1 td=$&middle > /dev/null
  meas tran m_sae_rise when v(sae_far)=$&half rise=1 td=$&start > /dev/null
  meas tran m_sae_fall when v(sae_far)=$&half fall=1 td=$&middle > /dev/null
  meas tran m_sae_b_fall when v(sae_b_far)=$&half fall=1 td=$&start > /dev/null
  meas tran m_sae_b_rise when v(sae_b_far)=$&half rise=1 td=$&middle > /dev/null
  meas tran m_wl_low when v($row)=0.3 fall=1 td=$&middle > /dev/null
  meas tran m_dwl_low when v($dummy)=0.3 fall=1 td=$&middle > /dev/null
  let clk_rise[$c] = m_clk_rise
  let clk_fall[$c] = m_clk_fall
  let wl_en_rise[$c] = m_wl_en_rise
  let wl_en_fall[$c] = m_wl_en_fall
  let pre_fall[$c] = m_pre_fall
  let pre_rise[$c] = m_pre_rise
  let sae_rise[$c] = m_sae_rise
  let sae_fall[$c] = m_sae_fall
  let sae_b_fall[$c] = m_sae_b_fall
  let sae_b_rise[$c] = m_sae_b_rise
  let wl_low[$c] = m_wl_low
  let dwl_low[$c] = m_dwl_low
  if m_clk_rise < 0 or m_clk_fall < 0 or m_wl_en_rise < 0 or m_wl_en_fall < 0 or m_pre_fall < 0 or m_pre_rise < 0 or m_sae_rise < 0 or m_sae_fall < 0 or m_sae_b_fall < 0 or m_sae_b_rise < 0 or m_wl_low < 0 or m_dwl_low < 0
    echo "control: an edge measure failed in cycle $c"
    let failed = failed + 1
  end
end

* the sense point of every read: cut, reconnect, pend and the swing at reconnect
let cut = -1*unitvec(12)
let reconnect = -1*unitvec(12)
let swing_back = -1*unitvec(12)
foreach c 2 3 5 6 7 9 10 11
  let start = (20*$c + 4)*1e-9
  let m_cut = -1
  let m_back = -1
  let m_swing = -1
  meas tran m_cut when v(iso_far)=$&iso_vt fall=1 td=$&start > /dev/null
  meas tran m_back when v(iso_far)=$&iso_vt rise=1 td=$&m_cut > /dev/null
  meas tran m_swing find swing at=$&m_back > /dev/null
  let cut[$c] = m_cut
  let reconnect[$c] = m_back
  let swing_back[$c] = m_swing/vdd_level
  if m_cut < 0 or m_back < 0 or m_swing < 0
    echo "control: a sense-point measure failed in cycle $c"
    let failed = failed + 1
  end
end

* pend and ole in the full-signal reads
let pend_rise = -1*unitvec(12)
let ole_rise = -1*unitvec(12)
let ole_fall = -1*unitvec(12)
foreach c 2 3 9
  let start = (20*$c + 4)*1e-9
  let middle = (20*$c + 14)*1e-9
  let m_pend = -1
  let m_ole_rise = -1
  let m_ole_fall = -1
  meas tran m_pend when v(pend)=$&half rise=1 td=$&start > /dev/null
  meas tran m_ole_rise when v(ole)=$&half rise=1 td=$&start > /dev/null
  meas tran m_ole_fall when v(ole)=$&half fall=1 td=$&middle > /dev/null
  let pend_rise[$c] = m_pend
  let ole_rise[$c] = m_ole_rise
  let ole_fall[$c] = m_ole_fall
  if m_pend < 0 or m_ole_rise < 0 or m_ole_fall < 0
    echo "control: a pend or ole measure failed in cycle $c"
    let failed = failed + 1
  end
end

* conduction of the selected row at the code-0 reads (5 on row 10, 6 on row 5)
let zero_on = -1*unitvec(2)
let one_on = -1*unitvec(2)
let m_zero = -1
let m_one = -1
meas tran m_zero when v(wl10)=$&zero_vt rise=1 td=104n > /dev/null
meas tran m_one when v(wl10)=$&one_vt rise=1 td=104n > /dev/null
let zero_on[0] = m_zero
let one_on[0] = m_one
let m_zero = -1
let m_one = -1
meas tran m_zero when v(wl5)=$&zero_vt rise=1 td=124n > /dev/null
meas tran m_one when v(wl5)=$&one_vt rise=1 td=124n > /dev/null
let zero_on[1] = m_zero
let one_on[1] = m_one

* decode settling for the reads of cycles 3 (row 5 to 10) and 5 (after idle)
let settle = -1*unitvec(8)
let m_a = -1
let m_b = -1
let m_c = -1
let m_d = -1
meas tran m_a when v(xwl.pa1)=$&half fall=1 td=45n > /dev/null
meas tran m_b when v(xwl.pa2)=$&half rise=1 td=45n > /dev/null
meas tran m_c when v(xwl.pb1)=$&half fall=1 td=45n > /dev/null
meas tran m_d when v(xwl.pb2)=$&half rise=1 td=45n > /dev/null
let settle[0] = m_a
let settle[1] = m_b
let settle[2] = m_c
let settle[3] = m_d
let m_a = -1
let m_b = -1
let m_c = -1
let m_d = -1
meas tran m_a when v(xwl.pa1)=$&half fall=1 td=85n > /dev/null
meas tran m_b when v(xwl.pa2)=$&half rise=1 td=85n > /dev/null
meas tran m_c when v(xwl.pb1)=$&half fall=1 td=85n > /dev/null
meas tran m_d when v(xwl.pb2)=$&half rise=1 td=85n > /dev/null
let settle[4] = m_a
let settle[5] = m_b
let settle[6] = m_c
let settle[7] = m_d

* what must stay low in reads, idle and writes, and iso in writes
let peak = -10*unitvec(15)
let iso_write = -10*unitvec(3)
let index = 0
foreach c 2 3 5 6 7 9
  let start = (20*$c + 4)*1e-9
  let stop = (20*$c + 24)*1e-9
  let m_peak = -10
  meas tran m_peak max v(wde) from=$&start to=$&stop > /dev/null
  let peak[index] = m_peak
  let index = index + 1
end
let m_peak = -10
meas tran m_peak max v(wl_en) from=84n to=104n > /dev/null
let peak[6] = m_peak
let m_peak = -10
meas tran m_peak max v(sae_far) from=86n to=104n > /dev/null
let peak[7] = m_peak
let index = 8
foreach c 0 1 8
  let start = (20*$c + 4)*1e-9
  let stop = (20*$c + 24)*1e-9
  let m_peak = -10
  let m_iso = -10
  meas tran m_peak max v(ole) from=$&start to=$&stop > /dev/null
  meas tran m_iso min v(iso_far) from=$&start to=$&stop > /dev/null
  let peak[index] = m_peak
  let iso_write[index - 8] = m_iso
  let index = index + 1
end
let m_peak = -10
meas tran m_peak max v(wl5) from=24n to=44n > /dev/null
let peak[11] = m_peak
let m_peak = -10
meas tran m_peak max v(wl10) from=44n to=64n > /dev/null
let peak[12] = m_peak
let m_peak = -10
meas tran m_peak max v(wde) from=204n to=224n > /dev/null
let peak[13] = m_peak
let m_peak = -10
meas tran m_peak max v(wde) from=224n to=244n > /dev/null
let peak[14] = m_peak

* dout after the reads of cycles 2 and 3, held through the idle cycle, and after cycle 9
let dout = -10*unitvec(4)
let expected = vector(4)
let m_dout = -10
meas tran m_dout find v(dout0) at=64.5n > /dev/null
let dout[0] = m_dout
let m_dout = -10
meas tran m_dout find v(dout0) at=84.5n > /dev/null
let dout[1] = m_dout
let m_dout = -10
meas tran m_dout find v(dout0) at=104.5n > /dev/null
let dout[2] = m_dout
let m_dout = -10
meas tran m_dout find v(dout0) at=204.5n > /dev/null
let dout[3] = m_dout
let expected[0] = 1
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0

* signal of the code-7 reads, data 1 in both: 0 V stored in cycle 2, high in cycle 3
let diff = v(bl) - v(blb)
let floor_at = -1*unitvec(2)
let m_floor = -1
let start = wl_en_rise[2]
meas tran m_floor when diff=0.002 rise=1 td=$&start > /dev/null
let floor_at[0] = m_floor
let m_floor = -1
let start = wl_en_rise[3]
meas tran m_floor when diff=0.002 rise=1 td=$&start > /dev/null
let floor_at[1] = m_floor

if failed > 0 or vecmin(floor_at) <= 0 or vecmin(zero_on) <= 0 or vecmin(one_on) <= 0 or vecmin(settle) <= 0 or vecmin(peak) < -5 or vecmin(iso_write) < -5 or vecmin(dout) < -5
  echo "control: a measure failed"
  quit 1
end

* figures over the accesses, writes 0 1 8, reads 2 3 5 6 7 9 10 11
let accesses = vector(11)
let accesses[0] = 0
let accesses[1] = 1
let accesses[2] = 2
let accesses[3] = 3
let accesses[4] = 5
let accesses[5] = 6
let accesses[6] = 7
let accesses[7] = 8
let accesses[8] = 9
let accesses[9] = 10
let accesses[10] = 11
let skew = vector(22)
let wl_en_delay = vector(11)
let wl_en_off = vector(11)
let sae_off = vector(11)
let sae_after_wl = vector(22)
let pre_after_sae = vector(11)
let pre_lead = vector(11)
let k = 0
while k < 11
  let c = accesses[k]
  let skew[k] = abs(sae_rise[c] - sae_b_fall[c])
  let skew[k + 11] = abs(sae_fall[c] - sae_b_rise[c])
  let wl_en_delay[k] = wl_en_rise[c] - clk_rise[c]
  let wl_en_off[k] = wl_en_fall[c] - clk_fall[c]
  let sae_off[k] = sae_fall[c] - clk_fall[c]
  let sae_after_wl[k] = sae_fall[c] - wl_low[c]
  let sae_after_wl[k + 11] = sae_fall[c] - dwl_low[c]
  let pre_after_sae[k] = pre_rise[c] - sae_fall[c]
  let pre_lead[k] = wl_en_rise[c] - pre_fall[c]
  let k = k + 1
end

let reads = vector(8)
let reads[0] = 2
let reads[1] = 3
let reads[2] = 5
let reads[3] = 6
let reads[4] = 7
let reads[5] = 9
let reads[6] = 10
let reads[7] = 11
let sae_after_cut = vector(8)
let held = vector(8)
let k = 0
while k < 8
  let c = reads[k]
  let sae_after_cut[k] = sae_rise[c] - cut[c]
  let held[k] = swing_back[c]
  let k = k + 1
end

let full = vector(3)
let full[0] = 2
let full[1] = 3
let full[2] = 9
let reconnect_after_pend = vector(3)
let ole_after_pend = vector(3)
let ole_after_sae = vector(3)
let ole_lead = vector(3)
let k = 0
while k < 3
  let c = full[k]
  let reconnect_after_pend[k] = reconnect[c] - pend_rise[c]
  let ole_after_pend[k] = ole_rise[c] - pend_rise[c]
  let ole_after_sae[k] = ole_rise[c] - sae_rise[c]
  let ole_lead[k] = pre_rise[c] - ole_fall[c]
  let k = k + 1
end

* Guard step: the differential one fast step and one slow step after the pair first
* holds 2 mV, the worse stored value. The fast step is the mean of codes 1 to 7 on
* this path, and the slow step is that of slow codes 1 to 2.
let step_fast = ((cut[2] - wl_en_rise[2]) - (cut[11] - wl_en_rise[11]))/6
let step_slow = (cut[10] - wl_en_rise[10]) - (cut[7] - wl_en_rise[7])
let lift_fast = vector(2)
let lift_slow = vector(2)
let k = 0
while k < 2
  let at_fast = floor_at[k] + step_fast
  let at_slow = floor_at[k] + step_slow
  let m_lift = -10
  meas tran m_lift find diff at=$&at_fast > /dev/null
  let lift_fast[k] = m_lift
  let m_lift = -10
  meas tran m_lift find diff at=$&at_slow > /dev/null
  let lift_slow[k] = m_lift
  let k = k + 1
end
if vecmin(lift_fast) < -5 or vecmin(lift_slow) < -5 or step_fast <= 0 or step_slow <= 0
  echo "control: the guard-step measure failed"
  quit 1
end

let margin = vector(2)
let margin[0] = wl_en_rise[3] - vecmax(settle[0,3])
let margin[1] = wl_en_rise[5] - vecmax(settle[4,7])

let sae_skew_ps = vecmax(skew)*1e12
let decode_margin_ns = vecmin(margin)*1e9
let clk_to_wl_en_ns = vecmax(wl_en_delay)*1e9
let wl_en_fall_ns = vecmax(wl_en_off)*1e9
let sae_fall_ns = vecmax(sae_off)*1e9
let sae_after_wl_ns = vecmin(sae_after_wl)*1e9
let pre_after_sae_ns = vecmin(pre_after_sae)*1e9
let pre_lead_ns = vecmin(pre_lead)*1e9
let sae_after_cut_ps = vecmin(sae_after_cut)*1e12
let sae_after_cut_max_ps = vecmax(sae_after_cut)*1e12
let swing_at_reconnect = vecmin(held)
let reconnect_after_pend_ps = vecmin(reconnect_after_pend)*1e12
let ole_after_pend_ps = vecmin(ole_after_pend)*1e12
let ole_after_sae_ns = vecmax(ole_after_sae)*1e9
let ole_lead_ns = vecmin(ole_lead)*1e9
let iso_write_min_v = vecmin(iso_write)
let stray_v = vecmax(peak)
let dout_errors = mean(abs((dout gt half) - expected))*length(dout)
let zero_on_fast_ns = (zero_on[0] - wl_en_rise[5])*1e9
let one_on_fast_ns = (one_on[0] - wl_en_rise[5])*1e9
let zero_on_slow_ns = (zero_on[1] - wl_en_rise[6])*1e9
let one_on_slow_ns = (one_on[1] - wl_en_rise[6])*1e9
let cut0_fast_ns = (cut[5] - wl_en_rise[5])*1e9
let cut0_slow_ns = (cut[6] - wl_en_rise[6])*1e9
let cut0_fast_margin_ns = (zero_on[0] - cut[5])*1e9
let cut0_slow_margin_ns = (zero_on[1] - cut[6])*1e9
let step_fast_ns = step_fast*1e9
let step_slow_ns = step_slow*1e9
let floor_zero_ns = (floor_at[0] - wl_en_rise[2])*1e9
let floor_one_ns = (floor_at[1] - wl_en_rise[3])*1e9
let lift_fast_mv = vecmin(lift_fast)*1e3
let lift_slow_mv = vecmin(lift_slow)*1e3
echo "step_fast_ns = $&step_fast_ns"
echo "step_slow_ns = $&step_slow_ns"
echo "floor_zero_ns = $&floor_zero_ns"
echo "floor_one_ns = $&floor_one_ns"
echo "lift_fast_mv = $&lift_fast_mv"
echo "lift_slow_mv = $&lift_slow_mv"
echo "zero_vt = $&zero_vt"
echo "one_vt = $&one_vt"
echo "iso_vt = $&iso_vt"
echo "sae_skew_ps = $&sae_skew_ps"
echo "decode_margin_ns = $&decode_margin_ns"
echo "clk_to_wl_en_ns = $&clk_to_wl_en_ns"
echo "wl_en_fall_ns = $&wl_en_fall_ns"
echo "sae_fall_ns = $&sae_fall_ns"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "pre_after_sae_ns = $&pre_after_sae_ns"
echo "pre_lead_ns = $&pre_lead_ns"
echo "sae_after_cut_ps = $&sae_after_cut_ps"
echo "sae_after_cut_max_ps = $&sae_after_cut_max_ps"
echo "swing_at_reconnect = $&swing_at_reconnect"
echo "reconnect_after_pend_ps = $&reconnect_after_pend_ps"
echo "ole_after_pend_ps = $&ole_after_pend_ps"
echo "ole_after_sae_ns = $&ole_after_sae_ns"
echo "ole_lead_ns = $&ole_lead_ns"
echo "iso_write_min_v = $&iso_write_min_v"
echo "stray_v = $&stray_v"
echo "dout_errors = $&dout_errors"
echo "zero_on_fast_ns = $&zero_on_fast_ns"
echo "one_on_fast_ns = $&one_on_fast_ns"
echo "zero_on_slow_ns = $&zero_on_slow_ns"
echo "one_on_slow_ns = $&one_on_slow_ns"
echo "cut0_fast_ns = $&cut0_fast_ns"
echo "cut0_slow_ns = $&cut0_slow_ns"
echo "cut0_fast_margin_ns = $&cut0_fast_margin_ns"
echo "cut0_slow_margin_ns = $&cut0_slow_margin_ns"
.endc
.end
