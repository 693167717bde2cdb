* Isolated cross-coupled sense amplifier of one bit-line pair

.subckt sense_amp bl blb sl slb iso sae sae_b pend VDD VSS

* isolation devices
* 5 V devices with the gate at VPP, so they pass the full VDD for restore. The whole latch
* sits behind them, because a pfet pair on the line side would regenerate the lines on
* the cell's own signal as soon as sae_b falls. W 1 sets the current between line and
* latch node. It is wide enough that the write driver flips a resolved latch through them
* at fs_1v98_0C (W 0.8 did not), and narrow enough that a latch holding the opposite
* decision is not pulled across by the line's charge when iso rises.
xiso_bl bl iso sl VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xiso_blb blb iso slb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* Two stacks in parallel with the order of their gates swapped, so sl and slb each drive
* one upper and one lower gate and see the same load. Low-threshold devices keep pend
* low until the low node is well under the nfet threshold, so the control's pull-up on
* pend sets the release and it comes once the low node is near ground.
xpd_a1 pend sl pd_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_a2 pd_a slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_b1 pend slb pd_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_b2 pd_b sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
