ormsense control block: decode wait, sense enable skew and access timing

* supplies
vdd VDD 0 {vdd}
vpp VPP 0 {vpp}
vss VSS 0 0
vhsrc hsrc 0 {vdd/2}
rhalf hsrc VHALF 1k

* one word line: wire and eight access devices with their storage nodes
.subckt wordline_load near VHALF VSS
cnear near VSS 4f
rwire near far 200
cfar far VSS 4f
xa0 VHALF far s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 VHALF far s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 VHALF far s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 VHALF far s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4 VHALF far s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5 VHALF far s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6 VHALF far s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa7 VHALF far s7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cs0 s0 VSS 25f
cs1 s1 VSS 25f
cs2 s2 VSS 25f
cs3 s3 VSS 25f
cs4 s4 VSS 25f
cs5 s5 VSS 25f
cs6 s6 VSS 25f
cs7 s7 VSS 25f
.ends

* sense-enable line: wire and the switches of eight sense amplifiers
.subckt sense_line near far VSS
rwire near far 50
cwire far VSS 10f
xs0 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt sense_line_b near far VDD
rwire near far 50
cwire far VDD 10f
xs0 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs6 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs7 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* stimulus
* Four cycles at 50 MHz: a write of row 5, a read of row 10, an idle cycle
* with the address back at row 5, and a read of row 10 again. Inputs change
* 2 ns after each rising edge, as a register in front of the macro would.
vsclk sclk 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
vsen sen 0 pwl(0 {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd})
vswe swe 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
vsa3 sa3 0 pwl(0 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd})
vsa2 sa2 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0)
vsa1 sa1 0 pwl(0 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd})
vsa0 sa0 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0)
vsd7 sd7 0 pwl(0 0 7n 0 7.1n {vdd} 47n {vdd} 47.1n 0)
vsd6 sd6 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd})
vsd5 sd5 0 pwl(0 0 7n 0 7.1n {vdd} 47n {vdd} 47.1n 0)
vsd4 sd4 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd})
vsd3 sd3 0 pwl(0 0 7n 0 7.1n {vdd} 47n {vdd} 47.1n 0)
vsd2 sd2 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd})
vsd1 sd1 0 pwl(0 0 7n 0 7.1n {vdd} 47n {vdd} 47.1n 0)
vsd0 sd0 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd})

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

* delay-line stand-in, about 1.5 ns
xdl1 wl_en VSS VSS VDD VDD dl1 sky130_fd_sc_hd__dlygate4sd3_1
xdl2 dl1 VSS VSS VDD VDD dl2 sky130_fd_sc_hd__dlygate4sd3_1
xdl3 dl2 VSS VSS VDD VDD dl3 sky130_fd_sc_hd__dlygate4sd3_1
xdl4 dl3 VSS VSS VDD VDD dl_out sky130_fd_sc_hd__buf_1

* control under test
xdut clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dl_out ra3 ra2 ra1 ra0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 pre wl_en wde sae sae_b ole VDD VSS control

* word-line driver and word lines
cwa3 ra3 VSS 10f
cwa2 ra2 VSS 10f
cwa1 ra1 VSS 10f
cwa0 ra0 VSS 10f
cwen wl_en VSS 10f
xwl ra3 ra2 ra1 ra0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo VDD VPP VSS wordline_driver
* Rows 5 and 10 and both dummies switch here and carry their cells. The rows
* that stay low carry their wire and gate capacitance only.
xl5 wl5 VHALF VSS wordline_load
xl10 wl10 VHALF VSS wordline_load
cl0 wl0 VSS 16f
cl1 wl1 VSS 16f
cl2 wl2 VSS 16f
cl3 wl3 VSS 16f
cl4 wl4 VSS 16f
cl6 wl6 VSS 16f
cl7 wl7 VSS 16f
cl8 wl8 VSS 16f
cl9 wl9 VSS 16f
cl11 wl11 VSS 16f
cl12 wl12 VSS 16f
cl13 wl13 VSS 16f
cl14 wl14 VSS 16f
cl15 wl15 VSS 16f
xle dwle VHALF VSS wordline_load
xlo dwlo VHALF VSS wordline_load

* sense enables, precharge and write enable
xsae sae sae_far VSS sense_line
xsaeb sae_b sae_b_far VDD sense_line_b
cpre pre VSS 40f
cwde wde VSS 40f

* output latches
* Each pair's lines come from the registered data through kit cells here, so
* dout shows which data ole let through.
xbl0 rd0 VSS VSS VDD VDD bl0 sky130_fd_sc_hd__buf_1
xbb0 rd0 VSS VSS VDD VDD blb0 sky130_fd_sc_hd__inv_1
xo0 bl0 blb0 ole q0 dout0 VDD VSS out_latch
cq0 q0 VSS 5f
xp0 dout0 VSS VSS VDD VDD pin0 sky130_fd_sc_hd__inv_1
cp0 dout0 VSS 10f
xbl1 rd1 VSS VSS VDD VDD bl1 sky130_fd_sc_hd__buf_1
xbb1 rd1 VSS VSS VDD VDD blb1 sky130_fd_sc_hd__inv_1
xo1 bl1 blb1 ole q1 dout1 VDD VSS out_latch
cq1 q1 VSS 5f
xp1 dout1 VSS VSS VDD VDD pin1 sky130_fd_sc_hd__inv_1
cp1 dout1 VSS 10f
xbl2 rd2 VSS VSS VDD VDD bl2 sky130_fd_sc_hd__buf_1
xbb2 rd2 VSS VSS VDD VDD blb2 sky130_fd_sc_hd__inv_1
xo2 bl2 blb2 ole q2 dout2 VDD VSS out_latch
cq2 q2 VSS 5f
xp2 dout2 VSS VSS VDD VDD pin2 sky130_fd_sc_hd__inv_1
cp2 dout2 VSS 10f
xbl3 rd3 VSS VSS VDD VDD bl3 sky130_fd_sc_hd__buf_1
xbb3 rd3 VSS VSS VDD VDD blb3 sky130_fd_sc_hd__inv_1
xo3 bl3 blb3 ole q3 dout3 VDD VSS out_latch
cq3 q3 VSS 5f
xp3 dout3 VSS VSS VDD VDD pin3 sky130_fd_sc_hd__inv_1
cp3 dout3 VSS 10f
xbl4 rd4 VSS VSS VDD VDD bl4 sky130_fd_sc_hd__buf_1
xbb4 rd4 VSS VSS VDD VDD blb4 sky130_fd_sc_hd__inv_1
xo4 bl4 blb4 ole q4 dout4 VDD VSS out_latch
cq4 q4 VSS 5f
xp4 dout4 VSS VSS VDD VDD pin4 sky130_fd_sc_hd__inv_1
cp4 dout4 VSS 10f
xbl5 rd5 VSS VSS VDD VDD bl5 sky130_fd_sc_hd__buf_1
xbb5 rd5 VSS VSS VDD VDD blb5 sky130_fd_sc_hd__inv_1
xo5 bl5 blb5 ole q5 dout5 VDD VSS out_latch
cq5 q5 VSS 5f
xp5 dout5 VSS VSS VDD VDD pin5 sky130_fd_sc_hd__inv_1
cp5 dout5 VSS 10f
xbl6 rd6 VSS VSS VDD VDD bl6 sky130_fd_sc_hd__buf_1
xbb6 rd6 VSS VSS VDD VDD blb6 sky130_fd_sc_hd__inv_1
xo6 bl6 blb6 ole q6 dout6 VDD VSS out_latch
cq6 q6 VSS 5f
xp6 dout6 VSS VSS VDD VDD pin6 sky130_fd_sc_hd__inv_1
cp6 dout6 VSS 10f
xbl7 rd7 VSS VSS VDD VDD bl7 sky130_fd_sc_hd__buf_1
xbb7 rd7 VSS VSS VDD VDD blb7 sky130_fd_sc_hd__inv_1
xo7 bl7 blb7 ole q7 dout7 VDD VSS out_latch
cq7 q7 VSS 5f
xp7 dout7 VSS VSS VDD VDD pin7 sky130_fd_sc_hd__inv_1
cp7 dout7 VSS 10f

.control
set num_threads=1
save v(VDD) v(clk) v(wl_en) v(pre) v(wde) v(ole) v(sae_far) v(sae_b_far) v(xwl.pa1)
save v(xwl.pa2) v(xwl.pb1) v(xwl.pb2) v(wl5) v(dwlo) v(xl5.far) v(xlo.far) v(xl10.far) v(xle.far)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 10p 80n
let half = v(VDD)[0]/2

* A measure that fails keeps the value it had, so every figure below is
* assembled into a vector that starts from a value the checks reject.
let edge = -1*unitvec(49)
let peak = -10*unitvec(6)
let dout = -10*unitvec(24)

* edges of the write (cycle a), the read (b) and the read after idle (d)
meas tran clk_rise_a when v(clk)=$&half rise=1 td=4n
meas tran clk_rise_b when v(clk)=$&half rise=1 td=24n
meas tran clk_rise_d when v(clk)=$&half rise=1 td=64n
meas tran clk_fall_a when v(clk)=$&half fall=1 td=14n
meas tran clk_fall_b when v(clk)=$&half fall=1 td=34n
meas tran clk_fall_d when v(clk)=$&half fall=1 td=74n
meas tran wl_en_rise_a when v(wl_en)=$&half rise=1 td=4n
meas tran wl_en_rise_b when v(wl_en)=$&half rise=1 td=24n
meas tran wl_en_rise_d when v(wl_en)=$&half rise=1 td=64n
meas tran wl_en_fall_a when v(wl_en)=$&half fall=1 td=14n
meas tran wl_en_fall_b when v(wl_en)=$&half fall=1 td=34n
meas tran wl_en_fall_d when v(wl_en)=$&half fall=1 td=74n
meas tran pre_fall_a when v(pre)=$&half fall=1 td=4n
meas tran pre_fall_b when v(pre)=$&half fall=1 td=24n
meas tran pre_fall_d when v(pre)=$&half fall=1 td=64n
meas tran pre_rise_a when v(pre)=$&half rise=1 td=14n
meas tran pre_rise_b when v(pre)=$&half rise=1 td=34n
meas tran pre_rise_d when v(pre)=$&half rise=1 td=74n
meas tran sae_rise_a when v(sae_far)=$&half rise=1 td=4n
meas tran sae_rise_b when v(sae_far)=$&half rise=1 td=24n
meas tran sae_rise_d when v(sae_far)=$&half rise=1 td=64n
meas tran sae_fall_a when v(sae_far)=$&half fall=1 td=14n
meas tran sae_fall_b when v(sae_far)=$&half fall=1 td=34n
meas tran sae_fall_d when v(sae_far)=$&half fall=1 td=74n
meas tran sae_b_fall_a when v(sae_b_far)=$&half fall=1 td=4n
meas tran sae_b_fall_b when v(sae_b_far)=$&half fall=1 td=24n
meas tran sae_b_fall_d when v(sae_b_far)=$&half fall=1 td=64n
meas tran sae_b_rise_a when v(sae_b_far)=$&half rise=1 td=14n
meas tran sae_b_rise_b when v(sae_b_far)=$&half rise=1 td=34n
meas tran sae_b_rise_d when v(sae_b_far)=$&half rise=1 td=74n
meas tran ole_rise_b when v(ole)=$&half rise=1 td=24n
meas tran ole_rise_d when v(ole)=$&half rise=1 td=64n
meas tran ole_fall_b when v(ole)=$&half fall=1 td=34n
meas tran ole_fall_d when v(ole)=$&half fall=1 td=74n
meas tran wde_rise_a when v(wde)=$&half rise=1 td=4n

* word lines below 0.3 V at the far end
meas tran wl_low_a when v(xl5.far)=0.3 fall=1 td=14n
meas tran dwl_low_a when v(xlo.far)=0.3 fall=1 td=14n
meas tran wl_low_b when v(xl10.far)=0.3 fall=1 td=34n
meas tran dwl_low_b when v(xle.far)=0.3 fall=1 td=34n
meas tran wl_low_d when v(xl10.far)=0.3 fall=1 td=74n
meas tran dwl_low_d when v(xle.far)=0.3 fall=1 td=74n

* predecode outputs, row 5 to row 10 in cycles b and d
meas tran pa1_b when v(xwl.pa1)=$&half fall=1 td=24n
meas tran pa2_b when v(xwl.pa2)=$&half rise=1 td=24n
meas tran pb1_b when v(xwl.pb1)=$&half fall=1 td=24n
meas tran pb2_b when v(xwl.pb2)=$&half rise=1 td=24n
meas tran pa1_d when v(xwl.pa1)=$&half fall=1 td=64n
meas tran pa2_d when v(xwl.pa2)=$&half rise=1 td=64n
meas tran pb1_d when v(xwl.pb1)=$&half fall=1 td=64n
meas tran pb2_d when v(xwl.pb2)=$&half rise=1 td=64n

* what must stay low
meas tran wde_read max v(wde) from=24n to=44n
meas tran wl_en_idle max v(wl_en) from=44n to=64n
meas tran sae_idle max v(sae_far) from=44n to=64n
meas tran ole_write max v(ole) from=4n to=24n
meas tran prev_row max v(wl5) from=24n to=44n
meas tran prev_dummy max v(dwlo) from=24n to=44n

* dout after the read (0xaa), held through the idle cycle, after the second read (0x55)
meas tran dout0_44 find v(dout0) at=44n
meas tran dout1_44 find v(dout1) at=44n
meas tran dout2_44 find v(dout2) at=44n
meas tran dout3_44 find v(dout3) at=44n
meas tran dout4_44 find v(dout4) at=44n
meas tran dout5_44 find v(dout5) at=44n
meas tran dout6_44 find v(dout6) at=44n
meas tran dout7_44 find v(dout7) at=44n
meas tran dout0_64 find v(dout0) at=64n
meas tran dout1_64 find v(dout1) at=64n
meas tran dout2_64 find v(dout2) at=64n
meas tran dout3_64 find v(dout3) at=64n
meas tran dout4_64 find v(dout4) at=64n
meas tran dout5_64 find v(dout5) at=64n
meas tran dout6_64 find v(dout6) at=64n
meas tran dout7_64 find v(dout7) at=64n
meas tran dout0_79p5 find v(dout0) at=79.5n
meas tran dout1_79p5 find v(dout1) at=79.5n
meas tran dout2_79p5 find v(dout2) at=79.5n
meas tran dout3_79p5 find v(dout3) at=79.5n
meas tran dout4_79p5 find v(dout4) at=79.5n
meas tran dout5_79p5 find v(dout5) at=79.5n
meas tran dout6_79p5 find v(dout6) at=79.5n
meas tran dout7_79p5 find v(dout7) at=79.5n

let edge[0] = clk_rise_a
let edge[1] = clk_rise_b
let edge[2] = clk_rise_d
let edge[3] = clk_fall_a
let edge[4] = clk_fall_b
let edge[5] = clk_fall_d
let edge[6] = wl_en_rise_a
let edge[7] = wl_en_rise_b
let edge[8] = wl_en_rise_d
let edge[9] = wl_en_fall_a
let edge[10] = wl_en_fall_b
let edge[11] = wl_en_fall_d
let edge[12] = pre_fall_a
let edge[13] = pre_fall_b
let edge[14] = pre_fall_d
let edge[15] = pre_rise_a
let edge[16] = pre_rise_b
let edge[17] = pre_rise_d
let edge[18] = sae_rise_a
let edge[19] = sae_rise_b
let edge[20] = sae_rise_d
let edge[21] = sae_fall_a
let edge[22] = sae_fall_b
let edge[23] = sae_fall_d
let edge[24] = sae_b_fall_a
let edge[25] = sae_b_fall_b
let edge[26] = sae_b_fall_d
let edge[27] = sae_b_rise_a
let edge[28] = sae_b_rise_b
let edge[29] = sae_b_rise_d
let edge[30] = ole_rise_b
let edge[31] = ole_rise_d
let edge[32] = ole_fall_b
let edge[33] = ole_fall_d
let edge[34] = wde_rise_a
let edge[35] = wl_low_a
let edge[36] = dwl_low_a
let edge[37] = wl_low_b
let edge[38] = dwl_low_b
let edge[39] = wl_low_d
let edge[40] = dwl_low_d
let edge[41] = pa1_b
let edge[42] = pa2_b
let edge[43] = pb1_b
let edge[44] = pb2_b
let edge[45] = pa1_d
let edge[46] = pa2_d
let edge[47] = pb1_d
let edge[48] = pb2_d
let peak[0] = wde_read
let peak[1] = wl_en_idle
let peak[2] = sae_idle
let peak[3] = ole_write
let peak[4] = prev_row
let peak[5] = prev_dummy
let dout[0] = dout0_44
let dout[1] = dout1_44
let dout[2] = dout2_44
let dout[3] = dout3_44
let dout[4] = dout4_44
let dout[5] = dout5_44
let dout[6] = dout6_44
let dout[7] = dout7_44
let dout[8] = dout0_64
let dout[9] = dout1_64
let dout[10] = dout2_64
let dout[11] = dout3_64
let dout[12] = dout4_64
let dout[13] = dout5_64
let dout[14] = dout6_64
let dout[15] = dout7_64
let dout[16] = dout0_79p5
let dout[17] = dout1_79p5
let dout[18] = dout2_79p5
let dout[19] = dout3_79p5
let dout[20] = dout4_79p5
let dout[21] = dout5_79p5
let dout[22] = dout6_79p5
let dout[23] = dout7_79p5

let expected = 0*unitvec(24)
let expected[1] = 1
let expected[3] = 1
let expected[5] = 1
let expected[7] = 1
let expected[9] = 1
let expected[11] = 1
let expected[13] = 1
let expected[15] = 1
let expected[16] = 1
let expected[18] = 1
let expected[20] = 1
let expected[22] = 1

if vecmin(edge) <= 0 or vecmin(peak) < -5 or vecmin(dout) < -5
  echo "control: a measure failed"
  quit 1
end

* decode wait, wl_en against the last predecode output
let settle_b = vector(4)
let settle_b[0] = pa1_b
let settle_b[1] = pa2_b
let settle_b[2] = pb1_b
let settle_b[3] = pb2_b
let settle_d = vector(4)
let settle_d[0] = pa1_d
let settle_d[1] = pa2_d
let settle_d[2] = pb1_d
let settle_d[3] = pb2_d
let margin = vector(2)
let margin[0] = wl_en_rise_b - vecmax(settle_b)
let margin[1] = wl_en_rise_d - vecmax(settle_d)

* sense enable skew at the far end of both lines
let skew = vector(6)
let skew[0] = abs(sae_rise_a - sae_b_fall_a)
let skew[1] = abs(sae_rise_b - sae_b_fall_b)
let skew[2] = abs(sae_rise_d - sae_b_fall_d)
let skew[3] = abs(sae_fall_a - sae_b_rise_a)
let skew[4] = abs(sae_fall_b - sae_b_rise_b)
let skew[5] = abs(sae_fall_d - sae_b_rise_d)

* delays, worst of the three accesses
let wl_en_delay = vector(3)
let wl_en_delay[0] = wl_en_rise_a - clk_rise_a
let wl_en_delay[1] = wl_en_rise_b - clk_rise_b
let wl_en_delay[2] = wl_en_rise_d - clk_rise_d
let wl_en_off = vector(3)
let wl_en_off[0] = wl_en_fall_a - clk_fall_a
let wl_en_off[1] = wl_en_fall_b - clk_fall_b
let wl_en_off[2] = wl_en_fall_d - clk_fall_d
let sae_off = vector(3)
let sae_off[0] = sae_fall_a - clk_fall_a
let sae_off[1] = sae_fall_b - clk_fall_b
let sae_off[2] = sae_fall_d - clk_fall_d
let sae_after_wl = vector(6)
let sae_after_wl[0] = sae_fall_a - wl_low_a
let sae_after_wl[1] = sae_fall_a - dwl_low_a
let sae_after_wl[2] = sae_fall_b - wl_low_b
let sae_after_wl[3] = sae_fall_b - dwl_low_b
let sae_after_wl[4] = sae_fall_d - wl_low_d
let sae_after_wl[5] = sae_fall_d - dwl_low_d
let pre_after_sae = vector(3)
let pre_after_sae[0] = pre_rise_a - sae_fall_a
let pre_after_sae[1] = pre_rise_b - sae_fall_b
let pre_after_sae[2] = pre_rise_d - sae_fall_d
let pre_lead = vector(3)
let pre_lead[0] = wl_en_rise_a - pre_fall_a
let pre_lead[1] = wl_en_rise_b - pre_fall_b
let pre_lead[2] = wl_en_rise_d - pre_fall_d
let ole_delay = vector(2)
let ole_delay[0] = ole_rise_b - sae_rise_b
let ole_delay[1] = ole_rise_d - sae_rise_d
let ole_lead = vector(2)
let ole_lead[0] = sae_fall_b - ole_fall_b
let ole_lead[1] = sae_fall_d - ole_fall_d

let sae_skew_ps = vecmax(skew)*1e12
let decode_margin_ns = vecmin(margin)*1e9
let clk_to_wl_en_ns = vecmax(wl_en_delay)*1e9
let wl_en_fall_ns = vecmax(wl_en_off)*1e9
let sae_fall_ns = vecmax(sae_off)*1e9
let sae_after_wl_ns = vecmin(sae_after_wl)*1e9
let pre_after_sae_ns = vecmin(pre_after_sae)*1e9
let pre_lead_ns = vecmin(pre_lead)*1e9
let wde_lead_ns = (wl_en_rise_a - wde_rise_a)*1e9
let ole_after_sae_ns = vecmin(ole_delay)*1e9
let ole_lead_ns = vecmin(ole_lead)*1e9
let stray_v = vecmax(peak)
let dout_errors = mean(abs((dout gt half) - expected))*length(dout)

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
.endc
.end
