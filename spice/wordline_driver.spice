* ormsense word-line decoder, level shifters and VPP drivers

* core inverter
.subckt wordline_inv a y VDD VSS
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends

* predecode NAND2
.subckt wordline_nand2 a b y VDD VSS
xna y a mid VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnb mid b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends

* one row: select gate, level shifter and word-line driver
.subckt wordline_stage pa pb en wl VDD VPP VSS

* select gate
* en sits next to the output so the row follows wl_en with the fastest edge
xn1 selb en n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn2 n1 pa n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn3 n2 pb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp1 selb en VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp2 selb pa VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp3 selb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* sel drives the wide shifter nfet, so it gets a stronger inverter
xni sel selb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpi sel selb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* level shifter
* The nfets see only VDD on their gates (about 0.7 V of overdrive at ss,
* 1.62 V), so they are four times as wide as the cross-coupled pfets they
* fight. The pfets stay at 1 um because they also set how fast x returns to
* VPP, which is most of the word-line fall.
xls1 x sel VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls2 xb selb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1 x xb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 xb x VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* word-line driver
* about 20 fF of word line to 90% of VPP well inside the rise budget
xdp wl x VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn wl x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* word-line clamp
* While VPP ramps after VDD, x lags VPP and the driver sits between its rails. Without the
* clamp that lifted the word lines to 0.29 V at ff_1v98_0C (power_up bench, schematic).
* selb holds it on in every unselected row and turns it off as the row is selected, well
* before the shifter flips x, so a read's rise is not fought.
xcl wl selb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt wordline_driver ra3 ra2 ra1 ra0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 dwle dwlo VDD VPP VSS

* address buffers
xi0n ra0 a0n VDD VSS wordline_inv
xi0p a0n a0p VDD VSS wordline_inv
xi1n ra1 a1n VDD VSS wordline_inv
xi1p a1n a1p VDD VSS wordline_inv
xi2n ra2 a2n VDD VSS wordline_inv
xi2p a2n a2p VDD VSS wordline_inv
xi3n ra3 a3n VDD VSS wordline_inv
xi3p a3n a3p VDD VSS wordline_inv

* predecode ra1 ra0
xga0 a1n a0n pan0 VDD VSS wordline_nand2
xga1 a1n a0p pan1 VDD VSS wordline_nand2
xga2 a1p a0n pan2 VDD VSS wordline_nand2
xga3 a1p a0p pan3 VDD VSS wordline_nand2
xia0 pan0 pa0 VDD VSS wordline_inv
xia1 pan1 pa1 VDD VSS wordline_inv
xia2 pan2 pa2 VDD VSS wordline_inv
xia3 pan3 pa3 VDD VSS wordline_inv

* predecode ra3 ra2
xgb0 a3n a2n pbn0 VDD VSS wordline_nand2
xgb1 a3n a2p pbn1 VDD VSS wordline_nand2
xgb2 a3p a2n pbn2 VDD VSS wordline_nand2
xgb3 a3p a2p pbn3 VDD VSS wordline_nand2
xib0 pbn0 pb0 VDD VSS wordline_inv
xib1 pbn1 pb1 VDD VSS wordline_inv
xib2 pbn2 pb2 VDD VSS wordline_inv
xib3 pbn3 pb3 VDD VSS wordline_inv

* rows
xr0 pa0 pb0 wl_en wl0 VDD VPP VSS wordline_stage
xr1 pa1 pb0 wl_en wl1 VDD VPP VSS wordline_stage
xr2 pa2 pb0 wl_en wl2 VDD VPP VSS wordline_stage
xr3 pa3 pb0 wl_en wl3 VDD VPP VSS wordline_stage
xr4 pa0 pb1 wl_en wl4 VDD VPP VSS wordline_stage
xr5 pa1 pb1 wl_en wl5 VDD VPP VSS wordline_stage
xr6 pa2 pb1 wl_en wl6 VDD VPP VSS wordline_stage
xr7 pa3 pb1 wl_en wl7 VDD VPP VSS wordline_stage
xr8 pa0 pb2 wl_en wl8 VDD VPP VSS wordline_stage
xr9 pa1 pb2 wl_en wl9 VDD VPP VSS wordline_stage
xr10 pa2 pb2 wl_en wl10 VDD VPP VSS wordline_stage
xr11 pa3 pb2 wl_en wl11 VDD VPP VSS wordline_stage
xr12 pa0 pb3 wl_en wl12 VDD VPP VSS wordline_stage
xr13 pa1 pb3 wl_en wl13 VDD VPP VSS wordline_stage
xr14 pa2 pb3 wl_en wl14 VDD VPP VSS wordline_stage
xr15 pa3 pb3 wl_en wl15 VDD VPP VSS wordline_stage

* dummy word lines
* Same stage as a row with its second input tied high, so the dummy tracks the row's timing.
xde a0n VDD wl_en dwle VDD VPP VSS wordline_stage
xdo a0p VDD wl_en dwlo VDD VPP VSS wordline_stage
.ends
