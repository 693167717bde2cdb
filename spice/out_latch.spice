* ormsense output latch and pin buffer

.subckt out_latch sl slb ole q dout VDD VSS

* gated receivers
* Each latch node drives the gate of one foot device, the same size on sl and slb, so the
* sense latch sees equal loads. With ole low the series ole device is off, so a node at
* VHALF finds no path. The node's device sits at the foot, not at the latch node, so its
* drain stays at ground between reads and its gate load does not depend on the data held.
xrt_line mid_t sl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrt_gate qb ole mid_t VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrc_line mid_c slb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrc_gate qt ole mid_c VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch
* Every pfet of the latch and its buffers is high-threshold, because a minimum-length
* pfet_01v8 leaks about 19.5 nA per 0.84 um at ff and 85 C, which held the latch at 22 to
* 62 nA with the lines at VHALF. The latch pfets are 0.63 um to keep the slow edge: at
* fs_1v98_0C the stack of two 0.84 um nfets still carries 2.5 times their current at
* mid-supply. Once the latch flips, that pfet is off and no current flows.
xlt_n qt qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlt_p qt qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
+ ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xlb_n qb qt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb_p qb qt VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
+ ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* q to the calibration logic
* qb and qt each drive one gate of this size, so the latch flips alike both ways.
xq_n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pin buffer
* The last stage drives a kit inv_1 and 10 fF at the pin, and its pfet is 1.5 times the
* standard-threshold size so that dout still rises within 0.6 ns of ole at ss_1v62_0C.
xd1_n dout_b qt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1_p dout_b qt VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2_n dout dout_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2_p dout dout_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62

.ends out_latch
