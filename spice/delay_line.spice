* ormsense sense-enable delay line

.subckt delay_line in out t3 t2 t1 t0 fast VDD VSS

* bias
* About 28 uA at tt, set by VDD less an nfet threshold across the resistor.
xrbias VDD vbn VSS sky130_fd_pr__res_high_po_0p35 l=33
xmbias vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The tail jumps from VSS to the ramp at every start and its units leave triode, which
* kicks vbn. About 0.4 pF keeps that kick small and still lets the bias settle
* within one cycle of power-up.
xmbypass VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp sources, three units of 1.5 times the bias, the same in both ranges
xmsrc0 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.653 as=0.653 pd=5.08 ps=5.08
xmsrc1 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.653 as=0.653 pd=5.08 ps=5.08
xmsrc2 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.653 as=0.653 pd=5.08 ps=5.08

* ramp node, precharged high while in is low
* The tail sits at VSS before each start and takes a share of the ramp's charge as in
* rises, which carries code 0 most of the way to the trip point. The pfet adds to that
* share. A larger one shortens code 0 further, but takes the same time off the first step.
xmpre ramp in VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmstart ramp in tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmkick VDD tail VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* trim and range control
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
* Low-threshold transmission gates, sized with their loads so that every bit lags the
* ramp by the same fraction. Small switches on the low bits squeezed the first steps.
xms0n ramp t0 c0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xms0p ramp t0b c0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1n ramp t1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14
xms1p ramp t1b c1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2n ramp t2 c2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7
xms2p ramp t2b c2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3n ramp t3 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=5.12 l=0.15 ad=1.485 as=1.485 pd=10.82 ps=10.82
xms3p ramp t3b c3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim loads
* nfet gate capacitors, inverted over the whole swing. Unlike MIM they do not shrink at
* the cap-low corner, which keeps code 15 of the fast range long enough at ff.
xmc0 VSS c0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 VSS c1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmc2 VSS c2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmc3 VSS c3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* slow range
* Each trim load gets its own size again behind a switch, so the slow step is two fast
* steps at the same ramp current and code 0 is the same in both ranges.
xmr0n c0 fastb s0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14
xmr0p c0 fast s0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1n c1 fastb s1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7
xmr1p c1 fast s1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2n c2 fastb s2 VSS sky130_fd_pr__nfet_01v8_lvt w=5.12 l=0.15 ad=1.485 as=1.485 pd=10.82 ps=10.82
xmr2p c2 fast s2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr3n c3 fastb s3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.24 l=0.15 ad=2.97 as=2.97 pd=21.06 ps=21.06
xmr3p c3 fast s3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xms0 VSS s0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 VSS s1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xms2 VSS s2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xms3 VSS s3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* trip detector
* Trips near VDD/2, so the swing grows with supply a little slower than the ramp current
* and the delay shortens at high supply about as much as the word-line path does. A
* detector skewed high made the delay twice as supply-sensitive as the signal.
* out falls once the precharge lifts the ramp back past the trip point after in falls,
* which takes longest at slow code 15.
xmdetn out ramp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdetp out ramp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first step
* The tail's share carries code 0 to the trip point with almost no ramp left, so code 1
* would follow it by as little as 0.06 ns at fs_1v98_0C. Codes 1 to 15 carry cx, half a
* trim unit, which puts the first step back near the others.
xmzn1 zero t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmzn2 zero t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmzn3 zero t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmzn4 zero t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmzp1 zp1 t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmzp2 zp2 t1 zp1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmzp3 zp3 t2 zp2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmzp4 zero t3 zp3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnzn nonzero zero VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnzp nonzero zero VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmxn ramp nonzero cx VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmxp ramp zero cx VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcx VSS cx VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends delay_line
