* ormsense control: input registers and access timing, sky130_fd_sc_hd cells

.subckt control clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dl_out ra3 ra2 ra1 ra0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 pre wl_en wde sae sae_b ole VDD VSS

* clock
xck clk VSS VSS VDD VDD ck sky130_fd_sc_hd__clkbuf_4

* input registers
xren ck en VSS VSS VDD VDD en_q sky130_fd_sc_hd__dfxtp_1
xrwe ck we VSS VSS VDD VDD we_q sky130_fd_sc_hd__dfxtp_1
xra3 ck a3 VSS VSS VDD VDD ra3 sky130_fd_sc_hd__dfxtp_2
xra2 ck a2 VSS VSS VDD VDD ra2 sky130_fd_sc_hd__dfxtp_2
xra1 ck a1 VSS VSS VDD VDD ra1 sky130_fd_sc_hd__dfxtp_2
xra0 ck a0 VSS VSS VDD VDD ra0 sky130_fd_sc_hd__dfxtp_2
xrd7 ck d7 VSS VSS VDD VDD rd7 sky130_fd_sc_hd__dfxtp_1
xrd6 ck d6 VSS VSS VDD VDD rd6 sky130_fd_sc_hd__dfxtp_1
xrd5 ck d5 VSS VSS VDD VDD rd5 sky130_fd_sc_hd__dfxtp_1
xrd4 ck d4 VSS VSS VDD VDD rd4 sky130_fd_sc_hd__dfxtp_1
xrd3 ck d3 VSS VSS VDD VDD rd3 sky130_fd_sc_hd__dfxtp_1
xrd2 ck d2 VSS VSS VDD VDD rd2 sky130_fd_sc_hd__dfxtp_1
xrd1 ck d1 VSS VSS VDD VDD rd1 sky130_fd_sc_hd__dfxtp_1
xrd0 ck d0 VSS VSS VDD VDD rd0 sky130_fd_sc_hd__dfxtp_1

* decode wait
* A replica address register toggles every cycle, and a latch that is open
* while clk is low holds its old state, so their XOR rises one clock-to-q
* after every rising edge and falls after clk falls. wl_en waits for it, so
* the wait tracks the address registers at every corner.
xtog ck toggle_n VSS VSS VDD VDD toggle sky130_fd_sc_hd__dfxtp_2
xtinv toggle VSS VSS VDD VDD toggle_n sky130_fd_sc_hd__inv_1
* stands in for the predecoder input that loads each ra register
xtload toggle VSS VSS VDD VDD toggle_load sky130_fd_sc_hd__inv_2
xtold toggle ck VSS VSS VDD VDD toggle_old sky130_fd_sc_hd__dlxtn_1
xtx toggle toggle_old VSS VSS VDD VDD replica sky130_fd_sc_hd__xor2_1
xtd replica VSS VSS VDD VDD settled sky130_fd_sc_hd__buf_1

* word-line enable
* clk itself ends the access, so wl_en falls at clk fall without the wait.
xwa settled ck en_q VSS VSS VDD VDD wl_en_int sky130_fd_sc_hd__and3_1
xwb wl_en_int VSS VSS VDD VDD wl_en sky130_fd_sc_hd__buf_4

* write enable
* The write is latched from the pins while clk is low, so it is stable at
* the rising edge and wde cannot pulse at the start of a read that follows
* a write. wde waits one delay cell for din to leave its registers.
xwr en we VSS VSS VDD VDD write_next sky130_fd_sc_hd__and2_1
xwl write_next ck VSS VSS VDD VDD write_q sky130_fd_sc_hd__dlxtn_1
xwk ck VSS VSS VDD VDD ck_late sky130_fd_sc_hd__dlygate4sd1_1
xwd write_q ck_late VSS VSS VDD VDD wde_int sky130_fd_sc_hd__and2_1
xwo wde_int VSS VSS VDD VDD wde sky130_fd_sc_hd__buf_4

* sense hold
* sae must stay up 0.5 ns after the word line is below 0.3 V, and the word
* line takes 0.4 to 0.7 ns to get there after wl_en falls. The chain is set
* at the fast corner, where VPP is highest and the cells here are quickest.
xh1 wl_en VSS VSS VDD VDD hold1 sky130_fd_sc_hd__dlygate4sd3_1
xh2 hold1 VSS VSS VDD VDD hold2 sky130_fd_sc_hd__dlygate4sd3_1
xh3 hold2 VSS VSS VDD VDD hold3 sky130_fd_sc_hd__dlygate4sd2_1
xarm wl_en hold3 VSS VSS VDD VDD armed sky130_fd_sc_hd__or2_1

* sense enable
* Set by dl_out, held by its own output, and cleared only when armed falls,
* so the time dl_out takes to fall does not move sae.
xsl dl_out sense armed VSS VSS VDD VDD sense sky130_fd_sc_hd__o21a_1
xsb sense VSS VSS VDD VDD sense_buf sky130_fd_sc_hd__buf_4

* sense drivers
* sae goes through two inverters and sae_b through one gate. That gate is
* a NAND2 with its inputs tied, whose series nfets slow its fall and whose
* parallel pfets speed its rise, so both edges line up with sae.
xsa1 sense_buf VSS VSS VDD VDD sense_n sky130_fd_sc_hd__inv_4
xsa2 sense_n VSS VSS VDD VDD sae sky130_fd_sc_hd__inv_8
xsn1 sense_buf sense_buf VSS VSS VDD VDD sae_b sky130_fd_sc_hd__nand2_4

* precharge
xpr ck sae VSS VSS VDD VDD pre_int sky130_fd_sc_hd__nor2_1
xpo pre_int VSS VSS VDD VDD pre sky130_fd_sc_hd__buf_4

* output latch enable, reads only
xod sae VSS VSS VDD VDD sae_late sky130_fd_sc_hd__dlygate4sd3_1
xoa we_q sae_late ck VSS VSS VDD VDD ole_int sky130_fd_sc_hd__and3b_1
xoo ole_int VSS VSS VDD VDD ole sky130_fd_sc_hd__buf_4
.ends
