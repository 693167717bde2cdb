* ormsense sense-enable delay line

.subckt delay_line in out t3 t2 t1 t0 fast VDD VSS

* bias
* About 28 uA at tt. The current follows VDD less the nfet threshold, so the ramp slows
* with supply and process, and the trip point below follows the same threshold.
xrbias VDD vbn VSS sky130_fd_pr__res_high_po_0p35 l=33
xmbias vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The tail jumps from VSS to the ramp at every start and its units leave triode, which
* kicked vbn by 20 mV. About 0.4 pF keeps that kick small and still lets the bias settle
* within one cycle of power-up.
xmbypass VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp sources, one unit slow and three units fast, each 1.5 times the bias
* Separate instances so that each unit carries its own mismatch draw. Small drains, because
* the tail starts at VSS and takes its charge from the ramp when in rises.
xmsrc0 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.653 as=0.653 pd=5.08 ps=5.08
xmsrc1 tailf vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.653 as=0.653 pd=5.08 ps=5.08
xmsrc2 tailf vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.653 as=0.653 pd=5.08 ps=5.08
xmrange tail fast tailf VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ramp node, precharged high while in is low
* The precharge must restore the full slow-range load to VDD within 10 ns at ss.
xmpre ramp in VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstart ramp in tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim control
xmi0n t0b t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi0p t0b t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1n t1b t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi1p t1b t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2n t2b t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p t2b t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi3n t3b t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi3p t3b t3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmifn fastb fast VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmifp fastb fast VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* trim switches
* Low-threshold transmission gates. With regular devices the body effect left both halves
* weak around 1.2 V, the loads lagged the ramp and the low codes came out short.
xms0n ramp t0 c0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms0p ramp t0b c0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms1n ramp t1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms1p ramp t1b c1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.28 l=0.35 ad=0.371 as=0.371 pd=3.14 ps=3.14
xms2n ramp t2 c2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms2p ramp t2b c2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62
xms3n ramp t3 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms3p ramp t3b c3 VDD sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 ad=1.462 as=1.462 pd=10.66 ps=10.66
xmsfn ramp fast cf VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsfp ramp fastb cf VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62

* trim loads
* nfet gate capacitors, inverted over the whole ramp. Unlike MIM they do not shrink at
* the cap-low corner, which keeps code 15 of the fast range long enough at ff.
xmc0 VSS c0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 VSS c1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.49 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmc2 VSS c2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.49 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmc3 VSS c3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.49 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* The fast range runs three times the current, so it takes this base load to keep its
* code 0 near the slow range's code 0.
xmcf VSS cf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trip detector
* Skewed low so the ramp swing is VDD less an nfet threshold, like the bias current. Two
* small inverters buffer its weak pull-up before the output gate.
xmdetn det ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdetp det ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd1n detb det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd1p detb det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2n fire detb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2p fire detb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output gate
* in gates the output directly, so a falling in resets out in two gate delays.
xmgna gate fire mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgnb mid in VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgpa gate fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgpb gate in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon out gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop out gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends delay_line
