ormsense control block: access timing, and code 0 of the delay line against the real read path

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
* Ten cycles at 50 MHz, rising edges at 5 + 20k ns. Cycles 0 and 1 write rows 5 and 10,
* which leaves 0 V in the row 5 cell of pair 0 and a high level in the row 10 cell. Cycles
* 2 and 3 read them at fast code 15, so the pair develops its signal undisturbed. Cycle 4
* is idle. Cycles 5 and 6 read at code 0 of the fast and the slow range, cycle 7 at fast
* code 1. Cycle 8 writes a 0 into row 5 and cycle 9 reads it. Inputs change 0.3 ns after
* each rising edge, as the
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
vt3 t3src 0 pwl(0 {vdd} 85.3n {vdd} 85.4n 0 160n 0 160.1n {vdd})
rt3 t3src t3 1k
vt2 t2src 0 pwl(0 {vdd} 85.3n {vdd} 85.4n 0 160n 0 160.1n {vdd})
rt2 t2src t2 1k
vt1 t1src 0 pwl(0 {vdd} 85.3n {vdd} 85.4n 0 160n 0 160.1n {vdd})
rt1 t1src t1 1k
vt0 t0src 0 pwl(0 {vdd} 85.3n {vdd} 85.4n 0 140n 0 140.1n {vdd})
rt0 t0src t0 1k
vfast fastsrc 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd})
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

* pair 0: cells, reference cells, precharge, sense amplifier and output latch
xpair bl blb VHALF VHALF wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo rsn rsnb VSS bitline_pair
* blb to the next pair's line, the extracted value in bitline_pair
ccright blb VHALF 0.62f
xpre bl blb rsn rsnb pre wde rd0 VHALF VDD VSS precharge
xsa bl blb sae_far sae_b_far VDD VSS sense_amp
xout bl blb ole q0 dout0 VDD VSS out_latch
cq0 q0 VSS 5f
xpin dout0 VSS VSS VDD VDD pin0 sky130_fd_sc_hd__inv_1
cpin dout0 VSS 10f

* the other seven pairs' sense enables, precharge and write enable
xsae sae sae_far VSS sense_line
xsaeb sae_b sae_b_far VDD sense_line_b
cpre pre VSS 35f
cwde wde VSS 35f
cole ole VSS 30f

.control
set num_threads=1
save v(VDD) v(clk) v(wl_en) v(pre) v(wde) v(ole) v(sae_far) v(sae_b_far) v(xwl.pa1)
save v(xwl.pa2) v(xwl.pb1) v(xwl.pb2) v(wl5) v(wl10) v(dwle) v(dwlo) v(xl5.far) v(xlo.far) v(xl10.far) v(xle.far)
save v(bl) v(blb) v(dout0)
tran 10p 205n 0 50p
let half = v(VDD)[0]/2
let diff = v(bl) - v(blb)

* A measure that fails keeps the value it had, so every figure below is
* assembled into a vector that starts from a value the checks reject.

* edges of the writes (cycles 0, 1, 8), the reads (2, 3, 9) and the code 0 and 1 reads (5, 6, 7)
meas tran clk_rise0 when v(clk)=$&half rise=1 td=4n
meas tran clk_fall0 when v(clk)=$&half fall=1 td=14n
meas tran wl_en_rise0 when v(wl_en)=$&half rise=1 td=4n
meas tran wl_en_fall0 when v(wl_en)=$&half fall=1 td=14n
meas tran pre_fall0 when v(pre)=$&half fall=1 td=4n
meas tran pre_rise0 when v(pre)=$&half rise=1 td=14n
meas tran sae_rise0 when v(sae_far)=$&half rise=1 td=4n
meas tran sae_fall0 when v(sae_far)=$&half fall=1 td=14n
meas tran sae_b_fall0 when v(sae_b_far)=$&half fall=1 td=4n
meas tran sae_b_rise0 when v(sae_b_far)=$&half rise=1 td=14n
meas tran clk_rise1 when v(clk)=$&half rise=1 td=24n
meas tran clk_fall1 when v(clk)=$&half fall=1 td=34n
meas tran wl_en_rise1 when v(wl_en)=$&half rise=1 td=24n
meas tran wl_en_fall1 when v(wl_en)=$&half fall=1 td=34n
meas tran pre_fall1 when v(pre)=$&half fall=1 td=24n
meas tran pre_rise1 when v(pre)=$&half rise=1 td=34n
meas tran sae_rise1 when v(sae_far)=$&half rise=1 td=24n
meas tran sae_fall1 when v(sae_far)=$&half fall=1 td=34n
meas tran sae_b_fall1 when v(sae_b_far)=$&half fall=1 td=24n
meas tran sae_b_rise1 when v(sae_b_far)=$&half rise=1 td=34n
meas tran clk_rise2 when v(clk)=$&half rise=1 td=44n
meas tran clk_fall2 when v(clk)=$&half fall=1 td=54n
meas tran wl_en_rise2 when v(wl_en)=$&half rise=1 td=44n
meas tran wl_en_fall2 when v(wl_en)=$&half fall=1 td=54n
meas tran pre_fall2 when v(pre)=$&half fall=1 td=44n
meas tran pre_rise2 when v(pre)=$&half rise=1 td=54n
meas tran sae_rise2 when v(sae_far)=$&half rise=1 td=44n
meas tran sae_fall2 when v(sae_far)=$&half fall=1 td=54n
meas tran sae_b_fall2 when v(sae_b_far)=$&half fall=1 td=44n
meas tran sae_b_rise2 when v(sae_b_far)=$&half rise=1 td=54n
meas tran clk_rise3 when v(clk)=$&half rise=1 td=64n
meas tran clk_fall3 when v(clk)=$&half fall=1 td=74n
meas tran wl_en_rise3 when v(wl_en)=$&half rise=1 td=64n
meas tran wl_en_fall3 when v(wl_en)=$&half fall=1 td=74n
meas tran pre_fall3 when v(pre)=$&half fall=1 td=64n
meas tran pre_rise3 when v(pre)=$&half rise=1 td=74n
meas tran sae_rise3 when v(sae_far)=$&half rise=1 td=64n
meas tran sae_fall3 when v(sae_far)=$&half fall=1 td=74n
meas tran sae_b_fall3 when v(sae_b_far)=$&half fall=1 td=64n
meas tran sae_b_rise3 when v(sae_b_far)=$&half rise=1 td=74n
meas tran clk_rise5 when v(clk)=$&half rise=1 td=104n
meas tran clk_fall5 when v(clk)=$&half fall=1 td=114n
meas tran wl_en_rise5 when v(wl_en)=$&half rise=1 td=104n
meas tran wl_en_fall5 when v(wl_en)=$&half fall=1 td=114n
meas tran pre_fall5 when v(pre)=$&half fall=1 td=104n
meas tran pre_rise5 when v(pre)=$&half rise=1 td=114n
meas tran sae_rise5 when v(sae_far)=$&half rise=1 td=104n
meas tran sae_fall5 when v(sae_far)=$&half fall=1 td=114n
meas tran sae_b_fall5 when v(sae_b_far)=$&half fall=1 td=104n
meas tran sae_b_rise5 when v(sae_b_far)=$&half rise=1 td=114n
meas tran clk_rise6 when v(clk)=$&half rise=1 td=124n
meas tran clk_fall6 when v(clk)=$&half fall=1 td=134n
meas tran wl_en_rise6 when v(wl_en)=$&half rise=1 td=124n
meas tran wl_en_fall6 when v(wl_en)=$&half fall=1 td=134n
meas tran pre_fall6 when v(pre)=$&half fall=1 td=124n
meas tran pre_rise6 when v(pre)=$&half rise=1 td=134n
meas tran sae_rise6 when v(sae_far)=$&half rise=1 td=124n
meas tran sae_fall6 when v(sae_far)=$&half fall=1 td=134n
meas tran sae_b_fall6 when v(sae_b_far)=$&half fall=1 td=124n
meas tran sae_b_rise6 when v(sae_b_far)=$&half rise=1 td=134n
meas tran clk_rise7 when v(clk)=$&half rise=1 td=144n
meas tran clk_fall7 when v(clk)=$&half fall=1 td=154n
meas tran wl_en_rise7 when v(wl_en)=$&half rise=1 td=144n
meas tran wl_en_fall7 when v(wl_en)=$&half fall=1 td=154n
meas tran pre_fall7 when v(pre)=$&half fall=1 td=144n
meas tran pre_rise7 when v(pre)=$&half rise=1 td=154n
meas tran sae_rise7 when v(sae_far)=$&half rise=1 td=144n
meas tran sae_fall7 when v(sae_far)=$&half fall=1 td=154n
meas tran sae_b_fall7 when v(sae_b_far)=$&half fall=1 td=144n
meas tran sae_b_rise7 when v(sae_b_far)=$&half rise=1 td=154n
meas tran clk_rise8 when v(clk)=$&half rise=1 td=164n
meas tran clk_fall8 when v(clk)=$&half fall=1 td=174n
meas tran wl_en_rise8 when v(wl_en)=$&half rise=1 td=164n
meas tran wl_en_fall8 when v(wl_en)=$&half fall=1 td=174n
meas tran pre_fall8 when v(pre)=$&half fall=1 td=164n
meas tran pre_rise8 when v(pre)=$&half rise=1 td=174n
meas tran sae_rise8 when v(sae_far)=$&half rise=1 td=164n
meas tran sae_fall8 when v(sae_far)=$&half fall=1 td=174n
meas tran sae_b_fall8 when v(sae_b_far)=$&half fall=1 td=164n
meas tran sae_b_rise8 when v(sae_b_far)=$&half rise=1 td=174n
meas tran clk_rise9 when v(clk)=$&half rise=1 td=184n
meas tran clk_fall9 when v(clk)=$&half fall=1 td=194n
meas tran wl_en_rise9 when v(wl_en)=$&half rise=1 td=184n
meas tran wl_en_fall9 when v(wl_en)=$&half fall=1 td=194n
meas tran pre_fall9 when v(pre)=$&half fall=1 td=184n
meas tran pre_rise9 when v(pre)=$&half rise=1 td=194n
meas tran sae_rise9 when v(sae_far)=$&half rise=1 td=184n
meas tran sae_fall9 when v(sae_far)=$&half fall=1 td=194n
meas tran sae_b_fall9 when v(sae_b_far)=$&half fall=1 td=184n
meas tran sae_b_rise9 when v(sae_b_far)=$&half rise=1 td=194n
meas tran wde_rise0 when v(wde)=$&half rise=1 td=4n
meas tran wde_rise1 when v(wde)=$&half rise=1 td=24n
meas tran wde_rise8 when v(wde)=$&half rise=1 td=164n
meas tran wl_start0 when v(xl5.far)=$&half rise=1 td=4n
meas tran wl_start1 when v(xl10.far)=$&half rise=1 td=24n
meas tran wl_start8 when v(xl5.far)=$&half rise=1 td=164n
meas tran ole_rise2 when v(ole)=$&half rise=1 td=44n
meas tran ole_fall2 when v(ole)=$&half fall=1 td=54n
meas tran ole_rise3 when v(ole)=$&half rise=1 td=64n
meas tran ole_fall3 when v(ole)=$&half fall=1 td=74n
meas tran ole_rise9 when v(ole)=$&half rise=1 td=184n
meas tran ole_fall9 when v(ole)=$&half fall=1 td=194n

* word lines below 0.3 V at the far end
meas tran wl_low0 when v(xl5.far)=0.3 fall=1 td=14n
meas tran dwl_low0 when v(xlo.far)=0.3 fall=1 td=14n
meas tran wl_low1 when v(xl10.far)=0.3 fall=1 td=34n
meas tran dwl_low1 when v(xle.far)=0.3 fall=1 td=34n
meas tran wl_low2 when v(xl5.far)=0.3 fall=1 td=54n
meas tran dwl_low2 when v(xlo.far)=0.3 fall=1 td=54n
meas tran wl_low3 when v(xl10.far)=0.3 fall=1 td=74n
meas tran dwl_low3 when v(xle.far)=0.3 fall=1 td=74n
meas tran wl_low5 when v(xl10.far)=0.3 fall=1 td=114n
meas tran dwl_low5 when v(xle.far)=0.3 fall=1 td=114n
meas tran wl_low6 when v(xl5.far)=0.3 fall=1 td=134n
meas tran dwl_low6 when v(xlo.far)=0.3 fall=1 td=134n
meas tran wl_low7 when v(xl5.far)=0.3 fall=1 td=154n
meas tran dwl_low7 when v(xlo.far)=0.3 fall=1 td=154n
meas tran wl_low8 when v(xl5.far)=0.3 fall=1 td=174n
meas tran dwl_low8 when v(xlo.far)=0.3 fall=1 td=174n
meas tran wl_low9 when v(xl5.far)=0.3 fall=1 td=194n
meas tran dwl_low9 when v(xlo.far)=0.3 fall=1 td=194n

* predecode outputs settling for the reads of cycles 3 (row 5 to 10) and 5 (after idle)
meas tran pa1_3 when v(xwl.pa1)=$&half fall=1 td=45n
meas tran pa2_3 when v(xwl.pa2)=$&half rise=1 td=45n
meas tran pb1_3 when v(xwl.pb1)=$&half fall=1 td=45n
meas tran pb2_3 when v(xwl.pb2)=$&half rise=1 td=45n
meas tran pa1_5 when v(xwl.pa1)=$&half fall=1 td=85n
meas tran pa2_5 when v(xwl.pa2)=$&half rise=1 td=85n
meas tran pb1_5 when v(xwl.pb1)=$&half fall=1 td=85n
meas tran pb2_5 when v(xwl.pb2)=$&half rise=1 td=85n

* signal of the fast code 15 reads, data 1 in both: 0 V stored in cycle 2, high in cycle 3
meas tran t20_zero_at when diff=0.02 rise=1 td=44n
meas tran t100_zero_at when diff=0.1 rise=1 td=44n
meas tran t20_one_at when diff=0.02 rise=1 td=64n
meas tran t100_one_at when diff=0.1 rise=1 td=64n

* what must stay low
meas tran wde_read2 max v(wde) from=44n to=64n
meas tran wde_read3 max v(wde) from=64n to=84n
meas tran wde_read5 max v(wde) from=104n to=124n
meas tran wde_read6 max v(wde) from=124n to=144n
meas tran wde_read7 max v(wde) from=144n to=164n
meas tran wde_read9 max v(wde) from=184n to=204n
meas tran wl_en_idle max v(wl_en) from=84n to=104n
meas tran sae_idle max v(sae_far) from=86n to=104n
meas tran ole_write0 max v(ole) from=4n to=24n
meas tran ole_write1 max v(ole) from=24n to=44n
meas tran ole_write8 max v(ole) from=164n to=184n
meas tran prev_row1 max v(wl5) from=24n to=44n
meas tran prev_dummy1 max v(dwlo) from=24n to=44n
meas tran prev_row2 max v(wl10) from=44n to=64n
meas tran prev_dummy2 max v(dwle) from=44n to=64n
meas tran prev_row3 max v(wl5) from=64n to=84n
meas tran prev_dummy3 max v(dwlo) from=64n to=84n
meas tran prev_row5 max v(wl5) from=104n to=124n
meas tran prev_dummy5 max v(dwlo) from=104n to=124n
meas tran prev_row6 max v(wl10) from=124n to=144n
meas tran prev_dummy6 max v(dwle) from=124n to=144n
meas tran prev_row7 max v(wl10) from=144n to=164n
meas tran prev_dummy7 max v(dwle) from=144n to=164n

* dout after the reads of cycles 2 and 3, held through the idle cycle, and after cycle 9
meas tran dout_0 find v(dout0) at=64.5n
meas tran dout_1 find v(dout0) at=84.5n
meas tran dout_2 find v(dout0) at=104.5n
meas tran dout_3 find v(dout0) at=204.5n

let edge = -1*unitvec(132)
let edge[0] = clk_rise0
let edge[1] = clk_fall0
let edge[2] = wl_en_rise0
let edge[3] = wl_en_fall0
let edge[4] = pre_fall0
let edge[5] = pre_rise0
let edge[6] = sae_rise0
let edge[7] = sae_fall0
let edge[8] = sae_b_fall0
let edge[9] = sae_b_rise0
let edge[10] = clk_rise1
let edge[11] = clk_fall1
let edge[12] = wl_en_rise1
let edge[13] = wl_en_fall1
let edge[14] = pre_fall1
let edge[15] = pre_rise1
let edge[16] = sae_rise1
let edge[17] = sae_fall1
let edge[18] = sae_b_fall1
let edge[19] = sae_b_rise1
let edge[20] = clk_rise2
let edge[21] = clk_fall2
let edge[22] = wl_en_rise2
let edge[23] = wl_en_fall2
let edge[24] = pre_fall2
let edge[25] = pre_rise2
let edge[26] = sae_rise2
let edge[27] = sae_fall2
let edge[28] = sae_b_fall2
let edge[29] = sae_b_rise2
let edge[30] = clk_rise3
let edge[31] = clk_fall3
let edge[32] = wl_en_rise3
let edge[33] = wl_en_fall3
let edge[34] = pre_fall3
let edge[35] = pre_rise3
let edge[36] = sae_rise3
let edge[37] = sae_fall3
let edge[38] = sae_b_fall3
let edge[39] = sae_b_rise3
let edge[40] = clk_rise5
let edge[41] = clk_fall5
let edge[42] = wl_en_rise5
let edge[43] = wl_en_fall5
let edge[44] = pre_fall5
let edge[45] = pre_rise5
let edge[46] = sae_rise5
let edge[47] = sae_fall5
let edge[48] = sae_b_fall5
let edge[49] = sae_b_rise5
let edge[50] = clk_rise6
let edge[51] = clk_fall6
let edge[52] = wl_en_rise6
let edge[53] = wl_en_fall6
let edge[54] = pre_fall6
let edge[55] = pre_rise6
let edge[56] = sae_rise6
let edge[57] = sae_fall6
let edge[58] = sae_b_fall6
let edge[59] = sae_b_rise6
let edge[60] = clk_rise7
let edge[61] = clk_fall7
let edge[62] = wl_en_rise7
let edge[63] = wl_en_fall7
let edge[64] = pre_fall7
let edge[65] = pre_rise7
let edge[66] = sae_rise7
let edge[67] = sae_fall7
let edge[68] = sae_b_fall7
let edge[69] = sae_b_rise7
let edge[70] = clk_rise8
let edge[71] = clk_fall8
let edge[72] = wl_en_rise8
let edge[73] = wl_en_fall8
let edge[74] = pre_fall8
let edge[75] = pre_rise8
let edge[76] = sae_rise8
let edge[77] = sae_fall8
let edge[78] = sae_b_fall8
let edge[79] = sae_b_rise8
let edge[80] = clk_rise9
let edge[81] = clk_fall9
let edge[82] = wl_en_rise9
let edge[83] = wl_en_fall9
let edge[84] = pre_fall9
let edge[85] = pre_rise9
let edge[86] = sae_rise9
let edge[87] = sae_fall9
let edge[88] = sae_b_fall9
let edge[89] = sae_b_rise9
let edge[90] = wde_rise0
let edge[91] = wde_rise1
let edge[92] = wde_rise8
let edge[93] = wl_start0
let edge[94] = wl_start1
let edge[95] = wl_start8
let edge[96] = ole_rise2
let edge[97] = ole_fall2
let edge[98] = ole_rise3
let edge[99] = ole_fall3
let edge[100] = ole_rise9
let edge[101] = ole_fall9
let edge[102] = wl_low0
let edge[103] = dwl_low0
let edge[104] = wl_low1
let edge[105] = dwl_low1
let edge[106] = wl_low2
let edge[107] = dwl_low2
let edge[108] = wl_low3
let edge[109] = dwl_low3
let edge[110] = wl_low5
let edge[111] = dwl_low5
let edge[112] = wl_low6
let edge[113] = dwl_low6
let edge[114] = wl_low7
let edge[115] = dwl_low7
let edge[116] = wl_low8
let edge[117] = dwl_low8
let edge[118] = wl_low9
let edge[119] = dwl_low9
let edge[120] = pa1_3
let edge[121] = pa2_3
let edge[122] = pb1_3
let edge[123] = pb2_3
let edge[124] = pa1_5
let edge[125] = pa2_5
let edge[126] = pb1_5
let edge[127] = pb2_5
let edge[128] = t20_zero_at
let edge[129] = t100_zero_at
let edge[130] = t20_one_at
let edge[131] = t100_one_at
let peak = -10*unitvec(23)
let peak[0] = wde_read2
let peak[1] = wde_read3
let peak[2] = wde_read5
let peak[3] = wde_read6
let peak[4] = wde_read7
let peak[5] = wde_read9
let peak[6] = wl_en_idle
let peak[7] = sae_idle
let peak[8] = ole_write0
let peak[9] = ole_write1
let peak[10] = ole_write8
let peak[11] = prev_row1
let peak[12] = prev_dummy1
let peak[13] = prev_row2
let peak[14] = prev_dummy2
let peak[15] = prev_row3
let peak[16] = prev_dummy3
let peak[17] = prev_row5
let peak[18] = prev_dummy5
let peak[19] = prev_row6
let peak[20] = prev_dummy6
let peak[21] = prev_row7
let peak[22] = prev_dummy7
let dout = -10*unitvec(4)
let expected = 0*unitvec(4)
let dout[0] = dout_0
let expected[0] = 1
let dout[1] = dout_1
let expected[1] = 1
let dout[2] = dout_2
let expected[2] = 1
let dout[3] = dout_3

if vecmin(edge) <= 0 or vecmin(peak) < -5 or vecmin(dout) < -5
  echo "control: a measure failed"
  quit 1
end

* decode wait, wl_en against the last predecode output
let settle3 = vector(4)
let settle3[0] = pa1_3
let settle3[1] = pa2_3
let settle3[2] = pb1_3
let settle3[3] = pb2_3
let settle5 = vector(4)
let settle5[0] = pa1_5
let settle5[1] = pa2_5
let settle5[2] = pb1_5
let settle5[3] = pb2_5
let margin = vector(2)
let margin[0] = wl_en_rise3 - vecmax(settle3)
let margin[1] = wl_en_rise5 - vecmax(settle5)

* sense enable skew at the far end of both lines
let skew = vector(18)
let skew[0] = abs(sae_rise0 - sae_b_fall0)
let skew[1] = abs(sae_rise1 - sae_b_fall1)
let skew[2] = abs(sae_rise2 - sae_b_fall2)
let skew[3] = abs(sae_rise3 - sae_b_fall3)
let skew[4] = abs(sae_rise5 - sae_b_fall5)
let skew[5] = abs(sae_rise6 - sae_b_fall6)
let skew[6] = abs(sae_rise7 - sae_b_fall7)
let skew[7] = abs(sae_rise8 - sae_b_fall8)
let skew[8] = abs(sae_rise9 - sae_b_fall9)
let skew[9] = abs(sae_fall0 - sae_b_rise0)
let skew[10] = abs(sae_fall1 - sae_b_rise1)
let skew[11] = abs(sae_fall2 - sae_b_rise2)
let skew[12] = abs(sae_fall3 - sae_b_rise3)
let skew[13] = abs(sae_fall5 - sae_b_rise5)
let skew[14] = abs(sae_fall6 - sae_b_rise6)
let skew[15] = abs(sae_fall7 - sae_b_rise7)
let skew[16] = abs(sae_fall8 - sae_b_rise8)
let skew[17] = abs(sae_fall9 - sae_b_rise9)

* delays, worst of the accesses
let wl_en_delay = vector(9)
let wl_en_delay[0] = wl_en_rise0 - clk_rise0
let wl_en_delay[1] = wl_en_rise1 - clk_rise1
let wl_en_delay[2] = wl_en_rise2 - clk_rise2
let wl_en_delay[3] = wl_en_rise3 - clk_rise3
let wl_en_delay[4] = wl_en_rise5 - clk_rise5
let wl_en_delay[5] = wl_en_rise6 - clk_rise6
let wl_en_delay[6] = wl_en_rise7 - clk_rise7
let wl_en_delay[7] = wl_en_rise8 - clk_rise8
let wl_en_delay[8] = wl_en_rise9 - clk_rise9
let wl_en_off = vector(9)
let wl_en_off[0] = wl_en_fall0 - clk_fall0
let wl_en_off[1] = wl_en_fall1 - clk_fall1
let wl_en_off[2] = wl_en_fall2 - clk_fall2
let wl_en_off[3] = wl_en_fall3 - clk_fall3
let wl_en_off[4] = wl_en_fall5 - clk_fall5
let wl_en_off[5] = wl_en_fall6 - clk_fall6
let wl_en_off[6] = wl_en_fall7 - clk_fall7
let wl_en_off[7] = wl_en_fall8 - clk_fall8
let wl_en_off[8] = wl_en_fall9 - clk_fall9
let sae_off = vector(9)
let sae_off[0] = sae_fall0 - clk_fall0
let sae_off[1] = sae_fall1 - clk_fall1
let sae_off[2] = sae_fall2 - clk_fall2
let sae_off[3] = sae_fall3 - clk_fall3
let sae_off[4] = sae_fall5 - clk_fall5
let sae_off[5] = sae_fall6 - clk_fall6
let sae_off[6] = sae_fall7 - clk_fall7
let sae_off[7] = sae_fall8 - clk_fall8
let sae_off[8] = sae_fall9 - clk_fall9
let sae_after_wl = vector(18)
let sae_after_wl[0] = sae_fall0 - wl_low0
let sae_after_wl[1] = sae_fall1 - wl_low1
let sae_after_wl[2] = sae_fall2 - wl_low2
let sae_after_wl[3] = sae_fall3 - wl_low3
let sae_after_wl[4] = sae_fall5 - wl_low5
let sae_after_wl[5] = sae_fall6 - wl_low6
let sae_after_wl[6] = sae_fall7 - wl_low7
let sae_after_wl[7] = sae_fall8 - wl_low8
let sae_after_wl[8] = sae_fall9 - wl_low9
let sae_after_wl[9] = sae_fall0 - dwl_low0
let sae_after_wl[10] = sae_fall1 - dwl_low1
let sae_after_wl[11] = sae_fall2 - dwl_low2
let sae_after_wl[12] = sae_fall3 - dwl_low3
let sae_after_wl[13] = sae_fall5 - dwl_low5
let sae_after_wl[14] = sae_fall6 - dwl_low6
let sae_after_wl[15] = sae_fall7 - dwl_low7
let sae_after_wl[16] = sae_fall8 - dwl_low8
let sae_after_wl[17] = sae_fall9 - dwl_low9
let pre_after_sae = vector(9)
let pre_after_sae[0] = pre_rise0 - sae_fall0
let pre_after_sae[1] = pre_rise1 - sae_fall1
let pre_after_sae[2] = pre_rise2 - sae_fall2
let pre_after_sae[3] = pre_rise3 - sae_fall3
let pre_after_sae[4] = pre_rise5 - sae_fall5
let pre_after_sae[5] = pre_rise6 - sae_fall6
let pre_after_sae[6] = pre_rise7 - sae_fall7
let pre_after_sae[7] = pre_rise8 - sae_fall8
let pre_after_sae[8] = pre_rise9 - sae_fall9
let pre_lead = vector(9)
let pre_lead[0] = wl_en_rise0 - pre_fall0
let pre_lead[1] = wl_en_rise1 - pre_fall1
let pre_lead[2] = wl_en_rise2 - pre_fall2
let pre_lead[3] = wl_en_rise3 - pre_fall3
let pre_lead[4] = wl_en_rise5 - pre_fall5
let pre_lead[5] = wl_en_rise6 - pre_fall6
let pre_lead[6] = wl_en_rise7 - pre_fall7
let pre_lead[7] = wl_en_rise8 - pre_fall8
let pre_lead[8] = wl_en_rise9 - pre_fall9
let wde_lead = vector(3)
let wde_lead[0] = wl_start0 - wde_rise0
let wde_lead[1] = wl_start1 - wde_rise1
let wde_lead[2] = wl_start8 - wde_rise8
let ole_delay = vector(3)
let ole_delay[0] = ole_rise2 - sae_rise2
let ole_delay[1] = ole_rise3 - sae_rise3
let ole_delay[2] = ole_rise9 - sae_rise9
let ole_lead = vector(3)
let ole_lead[0] = pre_rise2 - ole_fall2
let ole_lead[1] = pre_rise3 - ole_fall3
let ole_lead[2] = pre_rise9 - ole_fall9

* code 0 against the signal, all from the rise of wl_en in the same cycle
let t20_zero = t20_zero_at - wl_en_rise2
let t20_one = t20_one_at - wl_en_rise3
let t100_zero = t100_zero_at - wl_en_rise2
let t100_one = t100_one_at - wl_en_rise3
let t20 = t20_zero
if t20_one < t20
  let t20 = t20_one
end
let t100 = t100_zero
if t100_one < t100
  let t100 = t100_one
end
let sae_code0_fast = sae_rise5 - wl_en_rise5
let sae_code0_slow = sae_rise6 - wl_en_rise6
let sae_code1_fast = sae_rise7 - wl_en_rise7
let t100_late = t100_zero
if t100_one > t100_late
  let t100_late = t100_one
end

let sae_skew_ps = vecmax(skew)*1e12
let decode_margin_ns = vecmin(margin)*1e9
let clk_to_wl_en_ns = vecmax(wl_en_delay)*1e9
let wl_en_fall_ns = vecmax(wl_en_off)*1e9
let sae_fall_ns = vecmax(sae_off)*1e9
let sae_after_wl_ns = vecmin(sae_after_wl)*1e9
let pre_after_sae_ns = vecmin(pre_after_sae)*1e9
let pre_lead_ns = vecmin(pre_lead)*1e9
let wde_lead_ns = vecmin(wde_lead)*1e9
let ole_after_sae_ns = vecmin(ole_delay)*1e9
let ole_lead_ns = vecmin(ole_lead)*1e9
let stray_v = vecmax(peak)
let dout_errors = mean(abs((dout gt half) - expected))*length(dout)
let t20_zero_ns = t20_zero*1e9
let t20_one_ns = t20_one*1e9
let t100_zero_ns = t100_zero*1e9
let t100_one_ns = t100_one*1e9
let t20_ns = t20*1e9
let t100_ns = t100*1e9
let sae_code0_fast_ns = sae_code0_fast*1e9
let sae_code0_slow_ns = sae_code0_slow*1e9
let code0_fast_margin_ns = (t20 - sae_code0_fast)*1e9
let code0_slow_margin_ns = (t20 - sae_code0_slow)*1e9
let sae_code1_fast_ns = sae_code1_fast*1e9
let code1_fast_lift_ns = (sae_code1_fast - t100_late)*1e9
echo "sae_skew_ps = $&sae_skew_ps"
echo "decode_margin_ns = $&decode_margin_ns"
echo "clk_to_wl_en_ns = $&clk_to_wl_en_ns"
echo "wl_en_fall_ns = $&wl_en_fall_ns"
echo "sae_fall_ns = $&sae_fall_ns"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "pre_after_sae_ns = $&pre_after_sae_ns"
echo "pre_lead_ns = $&pre_lead_ns"
echo "wde_lead_ns = $&wde_lead_ns"
echo "ole_after_sae_ns = $&ole_after_sae_ns"
echo "ole_lead_ns = $&ole_lead_ns"
echo "stray_v = $&stray_v"
echo "dout_errors = $&dout_errors"
echo "t20_zero_ns = $&t20_zero_ns"
echo "t20_one_ns = $&t20_one_ns"
echo "t100_zero_ns = $&t100_zero_ns"
echo "t100_one_ns = $&t100_one_ns"
echo "t20_ns = $&t20_ns"
echo "t100_ns = $&t100_ns"
echo "sae_code0_fast_ns = $&sae_code0_fast_ns"
echo "sae_code0_slow_ns = $&sae_code0_slow_ns"
echo "code0_fast_margin_ns = $&code0_fast_margin_ns"
echo "code0_slow_margin_ns = $&code0_slow_margin_ns"
echo "sae_code1_fast_ns = $&sae_code1_fast_ns"
echo "code1_fast_lift_ns = $&code1_fast_lift_ns"
.endc
.end
