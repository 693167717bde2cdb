* Cross-coupled sense amplifier on the bit-line pair

.subckt sense_amp bl blb sae sae_b VDD VSS

* nfet pair
* Low-threshold devices, because at ss_1v62_0C the latch senses through these alone from
* VHALF and a standard device starts it twice as slowly. W 2 by L 0.5 holds the offset
* near 7.7 mV sigma.
xn_bl bl blb tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_blb blb bl tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet pair
xp_bl bl blb tail_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xp_blb blb bl tail_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* enable switches
xsw_n tail_n sae VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xsw_p tail_p sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends sense_amp
