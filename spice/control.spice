* ormsense control: input latches and access timing

* input latch, open while clk is low
* The latch holds through the high phase, so the row, the write data and we are
* settled before clk rises and wl_en needs no decode wait. Inputs must hold until
* clk has risen, which the launch from the rising edge gives.
.subckt control_latch d q qb clk ckb VDD VSS
xtn d ckb x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp d clk x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin qb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip qb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xop q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfn q clk x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp q ckb x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends control_latch

* inverter with a long channel, for the hold delay
.subckt control_slow a y VDD VSS
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends control_slow

.subckt control clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dl_out pend ra3 ra2 ra1 ra0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 pre wl_en dl_in wde iso sae sae_b ole VDD VPP VSS

* latch clock
xckn ckb clk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp ckb clk VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input latches
xlen en en_q en_qb clk ckb VDD VSS control_latch
xlwe we we_q we_qb clk ckb VDD VSS control_latch
xla3 a3 ra3 ra3b clk ckb VDD VSS control_latch
xla2 a2 ra2 ra2b clk ckb VDD VSS control_latch
xla1 a1 ra1 ra1b clk ckb VDD VSS control_latch
xla0 a0 ra0 ra0b clk ckb VDD VSS control_latch
xld7 d7 rd7 rd7b clk ckb VDD VSS control_latch
xld6 d6 rd6 rd6b clk ckb VDD VSS control_latch
xld5 d5 rd5 rd5b clk ckb VDD VSS control_latch
xld4 d4 rd4 rd4b clk ckb VDD VSS control_latch
xld3 d3 rd3 rd3b clk ckb VDD VSS control_latch
xld2 d2 rd2 rd2b clk ckb VDD VSS control_latch
xld1 d1 rd1 rd1b clk ckb VDD VSS control_latch
xld0 d0 rd0 rd0b clk ckb VDD VSS control_latch

* word-line enable
* the word-line driver's enable inputs hang on wl_en
xwan1 wl_en_n clk wan VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwan2 wan en_q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwap1 wl_en_n clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwap2 wl_en_n en_q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwon wl_en wl_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwop wl_en wl_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The delay line starts from its own light copy of the wl_en inverter, so it leaves
* wl_en_n at the same instant as the word line and without the word-line load.
xdin dl_in wl_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip dl_in wl_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write enable
* we is latched before clk rises, so a read after a write never pulses wde, and
* wde rises with wl_en, well before the word line.
xwdn1 wde_n clk wdn1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwdn2 wdn1 en_q wdn2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwdn3 wdn2 we_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwdp1 wde_n clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwdp2 wde_n en_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwdp3 wde_n we_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwdon wde wde_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwdop wde wde_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sense hold
* keep follows wl_en about 1 ns late, so sae stays up while the word line falls
* below 0.3 V and the latch restores the row.
xh1 wl_en hold VDD VSS control_slow
xh2 hold keep VDD VSS control_slow

* sense latch
* dl_out sets it with no arming, so code 0 cuts as early as the delay line allows.
* keep holds it after wl_en falls. dl_out falls only as the delay line's ramp
* recharges, so at late slow codes sense can outlast keep by a few ns.
xsln1 sense_n dl_out VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsln2 sense_n sense sln VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsln3 sln keep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslp1 slp dl_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xslp2 sense_n sense slp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslp3 sense_n keep slp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfn sense sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsfp sense sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* resolved
* pend is pulled low by every latch that has not yet put one node near ground, and
* the pfet below pulls it up once sae_b falls. Its size matches the column bench, which
* checks that the low node is near ground when pend passes VDD/2. The receiver's nfet is
* low-threshold, because a standard one at ss_1v62_0C held pend_n up until pend reached
* 0.9 V and cost 0.35 ns of access.
xpup pend sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsn pend_n pend VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp pend_n pend VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrrn resolved pend_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrrp resolved pend_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* cut request, reads only: from dl_out until every latch has resolved
* dl_out enters beside the sense latch's output and armed is settled before it, so the
* cut takes two stages from the delay line.
xcun1 cut_n dl_out cun1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcun2 cut_n sense cun1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcun3 cun1 armed VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcup1 cup1 dl_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcup2 cut_n sense cup1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcup3 cut_n armed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcutn cut cut_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcutp cut cut_n VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* iso pull-up release, reads only: from wl_en until every latch has resolved
* The pull-up is turned off at the start of a read, well before code 0, so the cut
* itself only has to beat the keeper. hold_up is high in writes and once every latch
* has resolved, and armed is its complement. wl_en_n arrives last, so its pfet sits at
* the output.
xhun1 hold_up we_qb hun1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhun2 hun1 pend_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhup1 hold_up we_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhup2 hold_up pend_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrln1 rel wl_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln2 rel hold_up VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrlp1 rlp1 hold_up VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrlp2 rel wl_en_n rlp1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xarn armed hold_up VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xarp armed hold_up VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xreln rel_n rel VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrelp rel_n rel VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* iso level shifter
* The nfets see VDD on their gates against the pfets' VPP, so they are eight times
* wider. up_a falls on the nfet's fast edge as the read starts, and the VPP inverter
* after it turns the pull-up off.
xlsn1 up_a rel VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsn2 up_b rel_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsp1 up_a up_b VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlsp2 up_b up_a VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupp up_gate up_a VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xupn up_gate up_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iso driver
* The pull-down takes its gate from VDD logic, so the cut has no level shifter in its
* path. The keeper holds iso at VPP between the release and the cut.
xisop iso up_gate VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xison iso cut VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xisok iso VSS VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* iso low
* A ratioed thick-oxide nfet reads iso against VSS, so it trips only once iso is well
* below VHALF plus the isolation device's threshold. The pfet is on only while the cut
* is requested, so the stage draws no current with iso high at other times.
xidn isolow iso VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidr isolow cut_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidp isolow cut_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fire latch
* Writes fire at dl_out with iso high, reads once iso is low. fire then holds until
* the sense latch falls.
xfin1 fire_n sense fin1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfin2 fin1 we_q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfin3 fin1 isolow VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfin4 fin1 fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip1 fire_n sense VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfip2 fire_n we_q fip2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfip3 fip2 isolow fip3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfip4 fip3 fire VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffn fire fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xffp fire fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sense drivers
* sae is one stage from fire_n and sae_b two. The sae_b stages are sized up and
* sae's nfet down so that both edges stay within the skew limit. The eight latch
* switches load sae with about 60 fF and sae_b with 140 fF.
xsan sae fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsap sae fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsbn1 fire_d fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp1 fire_d fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbn2 sae_b fire_d VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsbp2 sae_b fire_d VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* precharge
xprn1 pre clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprn2 pre sae VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprp1 prp clk VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprp2 pre sae prp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output latch enable, reads only
* It opens once every latch has resolved and closes as clk falls, well before pre rises.
xoan1 ole_n clk oan1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoan2 oan1 we_qb oan2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoan3 oan2 resolved VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoap1 ole_n clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoap2 ole_n we_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoap3 ole_n resolved VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoon ole ole_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoop ole ole_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends control
