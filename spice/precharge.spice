* Precharge, equalize, reference-cell reset and write driver of one pair

.subckt precharge bl blb rsn rsnb pre wde din VHALF VDD VSS

* local complements
xpre_n pre_b pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_p pre_b pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwde_n wde_b wde VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwde_p wde_b wde VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalizer
* Low-threshold devices, because at ss_1v62_0C a standard device with its channel at
* VHALF is nearly off and the last millivolts would not settle.
xeq_n bl pre blb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq_p bl pre_b blb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge to VHALF
* An nfet alone pulls a line up to VHALF but hardly down to it, because its source then
* sits at VHALF. At ss_1v62_0C it passes 0.7 uA with the line 50 mV high, yet it feeds the
* low line hard while the equalizer works, and the pair started the next read up to 70 mV
* high. The pfets on pre_b return that charge.
xpc_bl bl pre VHALF VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
xpc_blb blb pre VHALF VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
xpp_bl bl pre_b VHALF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp_blb blb pre_b VHALF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference cells to VHALF
* Each reset device carries a half-size dummy on pre_b, which takes back the channel charge
* that the reset device leaves on the reference cell when pre falls. Without it the
* reference sits about 10 mV low and the latch leans toward reading 1.
xrs_bl rsn pre VHALF VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrs_blb rsnb pre VHALF VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd_bl rsn pre_b rsn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd_blb rsnb pre_b rsnb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A reference cell left at VDD by a read fell only to 1.17 V through the nfet in one
* precharge at ss_1v62_0C, and took 95 mV off the next stored 1 that used it. The pfets
* bring it to VHALF, and at this size their edge roughly balances the nfet's.
xrp_bl rsn pre_b VHALF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp_blb rsnb pre_b VHALF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write data, true and complement
xdb_n din_b din VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb_p din_b din VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.26 ps=3.26
xdt_n din_t din_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt_p din_t din_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xdc_n din_c din_t VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc_p din_c din_t VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* write gates
* The nfets are twice the latch pfets in strength, so a resolved latch is flipped.
xwg_bl_n bl wde din_t VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xwg_bl_p bl wde_b din_t VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xwg_blb_n blb wde din_c VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xwg_blb_p blb wde_b din_c VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends precharge
