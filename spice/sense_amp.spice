* Isolated cross-coupled sense amplifier of one bit-line pair

.subckt sense_amp bl blb sl slb iso sae sae_b pend VDD VSS

* isolation devices
* 5 V devices with the gate at VPP, so they pass the full VDD for restore. Kept at the
* minimum size, because each injects its channel charge onto the latch node when iso
* falls and the mismatch of that charge adds to the offset.
xiso_bl bl iso sl VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso_blb blb iso slb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet pair
xn_sl sl slb tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_slb slb sl tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet pair
* Low-threshold, because a pfet_01v8 with its gate at VHALF is nearly off at ss_1v62_0C
* and the latch then regenerates on its nfets alone.
xp_sl sl slb tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xp_slb slb sl tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* enable switches
xsw_n tail_n sae VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xsw_p tail_p sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* resolved detector
* Pulls the shared pend line low while both latch nodes stand above an nfet threshold.
* The control pulls pend up once sae_b falls, so pend rises when every latch on it has
* one node near ground.
xpd_sl pend sl pd_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_slb pd_mid slb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
