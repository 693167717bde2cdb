* ormsense macro top: 16 word lines by 8 folded bit-line pairs

.subckt ormsense clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0 fast
+ q7 q6 q5 q4 q3 q2 q1 q0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ VDD VPP VHALF VSS cc=0.62f ccp=3.77f cd=0.153f cw=43.5f rw=450 cwb=43.2f rwb=450

* control and input registers
xcontrol clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dl_out pend ra3_c ra2_c ra1_c ra0_c
+ rd7_c rd6_c rd5_c rd4_c rd3_c rd2_c rd1_c rd0_c pre wl_en_c dl_in_c wde iso sae sae_b ole VDD VPP VSS control

* sense timing
xdelay dl_in dl_out_d t3 t2 t1 t0 fast VDD VSS delay_line

* control wires that are not drawn, estimated as metal1 at 0.2 fF and 0.9 ohm a micron
* wl_en runs about 120 um along the 18 row drivers, whose gates the drivers carry
rwl_en_a wl_en_c wl_en_m 54
cwl_en_a wl_en_m VSS 12f
rwl_en_b wl_en_m wl_en 54
cwl_en_b wl_en VSS 12f
* delay line start and output, about 30 um each
rdl_in dl_in_c dl_in 27
cdl_in dl_in VSS 6f
rdl_out dl_out_d dl_out 27
cdl_out dl_out VSS 6f
* registered row to the predecoders, about 60 um
rra0 ra0_c ra0 54
cra0 ra0 VSS 12f
rra1 ra1_c ra1 54
cra1 ra1 VSS 12f
rra2 ra2_c ra2 54
cra2 ra2 VSS 12f
rra3 ra3_c ra3 54
cra3 ra3 VSS 12f
* registered write data across the array to each pair's driver, about 60 um on average
rrd0 rd0_c rd0 54
crd0 rd0 VSS 12f
rrd1 rd1_c rd1 54
crd1 rd1 VSS 12f
rrd2 rd2_c rd2 54
crd2 rd2 VSS 12f
rrd3 rd3_c rd3 54
crd3 rd3 VSS 12f
rrd4 rd4_c rd4 54
crd4 rd4 VSS 12f
rrd5 rd5_c rd5 54
crd5 rd5 VSS 12f
rrd6 rd6_c rd6 54
crd6 rd6 VSS 12f
rrd7 rd7_c rd7 54
crd7 rd7 VSS 12f

* word lines
xwordline ra3 ra2 ra1 ra0 wl_en wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 dwd_e dwd_o VDD VPP VSS wordline_driver

* word-line wire across the eight pairs, estimated
rwl0 wd0 wl0 200
cwl0 wl0 VSS 8f
rwl1 wd1 wl1 200
cwl1 wl1 VSS 8f
rwl2 wd2 wl2 200
cwl2 wl2 VSS 8f
rwl3 wd3 wl3 200
cwl3 wl3 VSS 8f
rwl4 wd4 wl4 200
cwl4 wl4 VSS 8f
rwl5 wd5 wl5 200
cwl5 wl5 VSS 8f
rwl6 wd6 wl6 200
cwl6 wl6 VSS 8f
rwl7 wd7 wl7 200
cwl7 wl7 VSS 8f
rwl8 wd8 wl8 200
cwl8 wl8 VSS 8f
rwl9 wd9 wl9 200
cwl9 wl9 VSS 8f
rwl10 wd10 wl10 200
cwl10 wl10 VSS 8f
rwl11 wd11 wl11 200
cwl11 wl11 VSS 8f
rwl12 wd12 wl12 200
cwl12 wl12 VSS 8f
rwl13 wd13 wl13 200
cwl13 wl13 VSS 8f
rwl14 wd14 wl14 200
cwl14 wl14 VSS 8f
rwl15 wd15 wl15 200
cwl15 wl15 VSS 8f
rdwle dwd_e dwle 200
cdwle dwle VSS 8f
rdwlo dwd_o dwlo 200
cdwlo dwlo VSS 8f

* sense-enable, precharge and write-enable wires, estimated, tapped at each pair
rsae_p0 sae sae_p0 25
csae_p0 sae_p0 VSS 1f
rsae_p1 sae_p0 sae_p1 25
csae_p1 sae_p1 VSS 1f
rsae_p2 sae_p1 sae_p2 25
csae_p2 sae_p2 VSS 1f
rsae_p3 sae_p2 sae_p3 25
csae_p3 sae_p3 VSS 1f
rsae_p4 sae_p3 sae_p4 25
csae_p4 sae_p4 VSS 1f
rsae_p5 sae_p4 sae_p5 25
csae_p5 sae_p5 VSS 1f
rsae_p6 sae_p5 sae_p6 25
csae_p6 sae_p6 VSS 1f
rsae_p7 sae_p6 sae_p7 25
csae_p7 sae_p7 VSS 1f
rsae_b_p0 sae_b sae_b_p0 25
csae_b_p0 sae_b_p0 VSS 1f
rsae_b_p1 sae_b_p0 sae_b_p1 25
csae_b_p1 sae_b_p1 VSS 1f
rsae_b_p2 sae_b_p1 sae_b_p2 25
csae_b_p2 sae_b_p2 VSS 1f
rsae_b_p3 sae_b_p2 sae_b_p3 25
csae_b_p3 sae_b_p3 VSS 1f
rsae_b_p4 sae_b_p3 sae_b_p4 25
csae_b_p4 sae_b_p4 VSS 1f
rsae_b_p5 sae_b_p4 sae_b_p5 25
csae_b_p5 sae_b_p5 VSS 1f
rsae_b_p6 sae_b_p5 sae_b_p6 25
csae_b_p6 sae_b_p6 VSS 1f
rsae_b_p7 sae_b_p6 sae_b_p7 25
csae_b_p7 sae_b_p7 VSS 1f
rpre_p0 pre pre_p0 25
cpre_p0 pre_p0 VSS 1f
rpre_p1 pre_p0 pre_p1 25
cpre_p1 pre_p1 VSS 1f
rpre_p2 pre_p1 pre_p2 25
cpre_p2 pre_p2 VSS 1f
rpre_p3 pre_p2 pre_p3 25
cpre_p3 pre_p3 VSS 1f
rpre_p4 pre_p3 pre_p4 25
cpre_p4 pre_p4 VSS 1f
rpre_p5 pre_p4 pre_p5 25
cpre_p5 pre_p5 VSS 1f
rpre_p6 pre_p5 pre_p6 25
cpre_p6 pre_p6 VSS 1f
rpre_p7 pre_p6 pre_p7 25
cpre_p7 pre_p7 VSS 1f
rwde_p0 wde wde_p0 25
cwde_p0 wde_p0 VSS 1f
rwde_p1 wde_p0 wde_p1 25
cwde_p1 wde_p1 VSS 1f
rwde_p2 wde_p1 wde_p2 25
cwde_p2 wde_p2 VSS 1f
rwde_p3 wde_p2 wde_p3 25
cwde_p3 wde_p3 VSS 1f
rwde_p4 wde_p3 wde_p4 25
cwde_p4 wde_p4 VSS 1f
rwde_p5 wde_p4 wde_p5 25
cwde_p5 wde_p5 VSS 1f
rwde_p6 wde_p5 wde_p6 25
cwde_p6 wde_p6 VSS 1f
rwde_p7 wde_p6 wde_p7 25
cwde_p7 wde_p7 VSS 1f
riso_p0 iso iso_p0 25
ciso_p0 iso_p0 VSS 1f
riso_p1 iso_p0 iso_p1 25
ciso_p1 iso_p1 VSS 1f
riso_p2 iso_p1 iso_p2 25
ciso_p2 iso_p2 VSS 1f
riso_p3 iso_p2 iso_p3 25
ciso_p3 iso_p3 VSS 1f
riso_p4 iso_p3 iso_p4 25
ciso_p4 iso_p4 VSS 1f
riso_p5 iso_p4 iso_p5 25
ciso_p5 iso_p5 VSS 1f
riso_p6 iso_p5 iso_p6 25
ciso_p6 iso_p6 VSS 1f
riso_p7 iso_p6 iso_p7 25
ciso_p7 iso_p7 VSS 1f
* pend runs across the eight latches beside sae
cpend pend VSS 8f
role_p0 ole ole_p0 25
cole_p0 ole_p0 VSS 1f
role_p1 ole_p0 ole_p1 25
cole_p1 ole_p1 VSS 1f
role_p2 ole_p1 ole_p2 25
cole_p2 ole_p2 VSS 1f
role_p3 ole_p2 ole_p3 25
cole_p3 ole_p3 VSS 1f
role_p4 ole_p3 ole_p4 25
cole_p4 ole_p4 VSS 1f
role_p5 ole_p4 ole_p5 25
cole_p5 ole_p5 VSS 1f
role_p6 ole_p5 ole_p6 25
cole_p6 ole_p6 VSS 1f
role_p7 ole_p6 ole_p7 25
cole_p7 ole_p7 VSS 1f

* edge dummy bit-lines, tied to VHALF
cc_edge blb7 VHALF {cc}

* columns
xpair0 bl0 blb0 VHALF bl1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn0 rsnb0 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge0 bl0 blb0 rsn0 rsnb0 pre_p0 wde_p0 rd0 VHALF VDD VSS precharge
xsense0 bl0 blb0 sl0 slb0 iso_p0 sae_p0 sae_b_p0 pend VDD VSS sense_amp
xout0 sl0 slb0 ole_p0 q0 dout0 VDD VSS out_latch

xpair1 bl1 blb1 blb0 bl2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn1 rsnb1 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge1 bl1 blb1 rsn1 rsnb1 pre_p1 wde_p1 rd1 VHALF VDD VSS precharge
xsense1 bl1 blb1 sl1 slb1 iso_p1 sae_p1 sae_b_p1 pend VDD VSS sense_amp
xout1 sl1 slb1 ole_p1 q1 dout1 VDD VSS out_latch

xpair2 bl2 blb2 blb1 bl3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn2 rsnb2 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge2 bl2 blb2 rsn2 rsnb2 pre_p2 wde_p2 rd2 VHALF VDD VSS precharge
xsense2 bl2 blb2 sl2 slb2 iso_p2 sae_p2 sae_b_p2 pend VDD VSS sense_amp
xout2 sl2 slb2 ole_p2 q2 dout2 VDD VSS out_latch

xpair3 bl3 blb3 blb2 bl4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn3 rsnb3 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge3 bl3 blb3 rsn3 rsnb3 pre_p3 wde_p3 rd3 VHALF VDD VSS precharge
xsense3 bl3 blb3 sl3 slb3 iso_p3 sae_p3 sae_b_p3 pend VDD VSS sense_amp
xout3 sl3 slb3 ole_p3 q3 dout3 VDD VSS out_latch

xpair4 bl4 blb4 blb3 bl5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn4 rsnb4 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge4 bl4 blb4 rsn4 rsnb4 pre_p4 wde_p4 rd4 VHALF VDD VSS precharge
xsense4 bl4 blb4 sl4 slb4 iso_p4 sae_p4 sae_b_p4 pend VDD VSS sense_amp
xout4 sl4 slb4 ole_p4 q4 dout4 VDD VSS out_latch

xpair5 bl5 blb5 blb4 bl6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn5 rsnb5 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge5 bl5 blb5 rsn5 rsnb5 pre_p5 wde_p5 rd5 VHALF VDD VSS precharge
xsense5 bl5 blb5 sl5 slb5 iso_p5 sae_p5 sae_b_p5 pend VDD VSS sense_amp
xout5 sl5 slb5 ole_p5 q5 dout5 VDD VSS out_latch

xpair6 bl6 blb6 blb5 bl7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn6 rsnb6 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge6 bl6 blb6 rsn6 rsnb6 pre_p6 wde_p6 rd6 VHALF VDD VSS precharge
xsense6 bl6 blb6 sl6 slb6 iso_p6 sae_p6 sae_b_p6 pend VDD VSS sense_amp
xout6 sl6 slb6 ole_p6 q6 dout6 VDD VSS out_latch

xpair7 bl7 blb7 blb6 VHALF wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn7 rsnb7 VSS bitline_pair cc={cc} ccp={ccp} cd={cd} cw={cw} rw={rw} cwb={cwb} rwb={rwb}
xprecharge7 bl7 blb7 rsn7 rsnb7 pre_p7 wde_p7 rd7 VHALF VDD VSS precharge
xsense7 bl7 blb7 sl7 slb7 iso_p7 sae_p7 sae_b_p7 pend VDD VSS sense_amp
xout7 sl7 slb7 ole_p7 q7 dout7 VDD VSS out_latch

* VHALF decoupling
xvhalf_decap VHALF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends ormsense
