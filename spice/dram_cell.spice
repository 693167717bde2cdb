* 1T1C DRAM cell

.subckt dram_cell bl wl sn VSS

* access device
* W 0.42 is the g5v0d10v5 minimum, which keeps the bit-line junction small. L 1 cuts the
* leakage at Vgs = 0 to about 22 pA for 1 ms retention at 85 C, at half the cell current.
xaccess bl wl sn VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage capacitor
* 3.4 um square gives 25 fF typical and 21 fF at the cap-low corner.
xstore sn VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

.ends dram_cell
