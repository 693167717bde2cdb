core3_sense: bit-line differential at sense enable, latch lean and sense time on the drawn core3

.options klu
.param toggle=1 amp0=0 amp1=0 amp2=0

* supplies
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vss vss 0 0
vhalf_src vhalf_in 0 {vdd/2}
rhalf vhalf_in vhalf 1k

xdut bl0 blb0 bl1 blb1 bl2 blb2 sl0 slb0 sl1 slb1 sl2 slb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+ wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo pre wde din0 din1 din2 iso sae sae_b pend vhalf vdd vss
+ core3

* output latch inputs as load, one foot device on each latch node
.subckt node_load node VSS
xfoot VSS node VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends node_load
xload_sl0 sl0 vss node_load
xload_slb0 slb0 vss node_load
xload_sl1 sl1 vss node_load
xload_slb1 slb1 vss node_load
xload_sl2 sl2 vss node_load
xload_slb2 slb2 vss node_load

* resolved line: the control's pull-up on sae_b and its receiver
xpup pend sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsn pend_n pend vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp pend_n pend vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* word-line driver: the macro's VPP inverter, fed from the level shifter's swing
.subckt wl_inverter in wl VPP VSS
xdp wl in VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn wl in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wl_inverter
rwl0 wl0_in wl0_g 1k
xdwl0 wl0_g wl0 vpp vss wl_inverter
rwl1 wl1_in wl1_g 1k
xdwl1 wl1_g wl1 vpp vss wl_inverter
rwl2 wl2_in wl2_g 1k
xdwl2 wl2_g wl2 vpp vss wl_inverter
rwl3 wl3_in wl3_g 1k
xdwl3 wl3_g wl3 vpp vss wl_inverter
rwl4 wl4_in wl4_g 1k
xdwl4 wl4_g wl4 vpp vss wl_inverter
rwl5 wl5_in wl5_g 1k
xdwl5 wl5_g wl5 vpp vss wl_inverter
rwl6 wl6_in wl6_g 1k
xdwl6 wl6_g wl6 vpp vss wl_inverter
rwl7 wl7_in wl7_g 1k
xdwl7 wl7_g wl7 vpp vss wl_inverter
rwl8 wl8_in wl8_g 1k
xdwl8 wl8_g wl8 vpp vss wl_inverter
rwl9 wl9_in wl9_g 1k
xdwl9 wl9_g wl9 vpp vss wl_inverter
rwl10 wl10_in wl10_g 1k
xdwl10 wl10_g wl10 vpp vss wl_inverter
rwl11 wl11_in wl11_g 1k
xdwl11 wl11_g wl11 vpp vss wl_inverter
rwl12 wl12_in wl12_g 1k
xdwl12 wl12_g wl12 vpp vss wl_inverter
rwl13 wl13_in wl13_g 1k
xdwl13 wl13_g wl13 vpp vss wl_inverter
rwl14 wl14_in wl14_g 1k
xdwl14 wl14_g wl14 vpp vss wl_inverter
rwl15 wl15_in wl15_g 1k
xdwl15 wl15_g wl15 vpp vss wl_inverter
rdwle dwle_in dwle_g 1k
xddwle dwle_g dwle vpp vss wl_inverter
rdwlo dwlo_in dwlo_g 1k
xddwlo dwlo_g dwlo vpp vss wl_inverter

* iso driver: the control's thick-oxide inverter, fed at VPP level
xisop iso iso_g vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xison iso iso_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
riso iso_in iso_g 1k

* Each cycle starts when pre falls. The word line's driver input falls at +0.8 ns and
* sae at +1.8 ns, so sense enable comes about 1 ns after the word line starts to rise.
* A read closes its line at +5.3 ns and lasts 10 ns. A write keeps its line open to
* +8.3 ns and lasts 14 ns, because a stored 1 charges slowly through the access device
* at ss and the macro's fast cycle gives a write about 8 ns.
* In a read iso's source edge is sae's. The kit buffer on sae is slower than the iso
* driver, so iso crosses half VPP 55 to 140 ps ahead of sae crossing half VDD. iso rises
* 0.8 ns after sae's edge, and the reads check that every latch then holds 80% of the
* rails, as the control's resolved detector would. In cycle 0 iso stays low 2.2 ns, because
* the bisection drives a latch near balance and the control would wait for it. Writes
* keep iso high.
* Cycle 0 (from 2 ns) reads row 0 with its cells at VHALF, for the lean. Cycles 1 to 16
* write rows 0 to 15 through the write drivers and cycles 17 to 32 (from 236 ns) read
* them. Row r holds word r >> 1, and pair i gets bit i of it, so every neighbour state
* is read on an even and an odd row.
vwl0 wl0_in 0 pwl(0 {vpp} 2.80n {vpp} 2.90n 0 7.30n 0 7.40n {vpp} 12.80n {vpp} 12.90n 0
+ 20.30n 0 20.40n {vpp} 236.80n {vpp} 236.90n 0 241.30n 0 241.40n {vpp})
vwl1 wl1_in 0 pwl(0 {vpp} 26.80n {vpp} 26.90n 0 34.30n 0 34.40n {vpp} 246.80n {vpp} 246.90n 0
+ 251.30n 0 251.40n {vpp})
vwl2 wl2_in 0 pwl(0 {vpp} 40.80n {vpp} 40.90n 0 48.30n 0 48.40n {vpp} 256.80n {vpp} 256.90n 0
+ 261.30n 0 261.40n {vpp})
vwl3 wl3_in 0 pwl(0 {vpp} 54.80n {vpp} 54.90n 0 62.30n 0 62.40n {vpp} 266.80n {vpp} 266.90n 0
+ 271.30n 0 271.40n {vpp})
vwl4 wl4_in 0 pwl(0 {vpp} 68.80n {vpp} 68.90n 0 76.30n 0 76.40n {vpp} 276.80n {vpp} 276.90n 0
+ 281.30n 0 281.40n {vpp})
vwl5 wl5_in 0 pwl(0 {vpp} 82.80n {vpp} 82.90n 0 90.30n 0 90.40n {vpp} 286.80n {vpp} 286.90n 0
+ 291.30n 0 291.40n {vpp})
vwl6 wl6_in 0 pwl(0 {vpp} 96.80n {vpp} 96.90n 0 104.30n 0 104.40n {vpp} 296.80n {vpp} 296.90n 0
+ 301.30n 0 301.40n {vpp})
vwl7 wl7_in 0 pwl(0 {vpp} 110.80n {vpp} 110.90n 0 118.30n 0 118.40n {vpp} 306.80n {vpp} 306.90n 0
+ 311.30n 0 311.40n {vpp})
vwl8 wl8_in 0 pwl(0 {vpp} 124.80n {vpp} 124.90n 0 132.30n 0 132.40n {vpp} 316.80n {vpp} 316.90n 0
+ 321.30n 0 321.40n {vpp})
vwl9 wl9_in 0 pwl(0 {vpp} 138.80n {vpp} 138.90n 0 146.30n 0 146.40n {vpp} 326.80n {vpp} 326.90n 0
+ 331.30n 0 331.40n {vpp})
vwl10 wl10_in 0 pwl(0 {vpp} 152.80n {vpp} 152.90n 0 160.30n 0 160.40n {vpp} 336.80n {vpp} 336.90n 0
+ 341.30n 0 341.40n {vpp})
vwl11 wl11_in 0 pwl(0 {vpp} 166.80n {vpp} 166.90n 0 174.30n 0 174.40n {vpp} 346.80n {vpp} 346.90n 0
+ 351.30n 0 351.40n {vpp})
vwl12 wl12_in 0 pwl(0 {vpp} 180.80n {vpp} 180.90n 0 188.30n 0 188.40n {vpp} 356.80n {vpp} 356.90n 0
+ 361.30n 0 361.40n {vpp})
vwl13 wl13_in 0 pwl(0 {vpp} 194.80n {vpp} 194.90n 0 202.30n 0 202.40n {vpp} 366.80n {vpp} 366.90n 0
+ 371.30n 0 371.40n {vpp})
vwl14 wl14_in 0 pwl(0 {vpp} 208.80n {vpp} 208.90n 0 216.30n 0 216.40n {vpp} 376.80n {vpp} 376.90n 0
+ 381.30n 0 381.40n {vpp})
vwl15 wl15_in 0 pwl(0 {vpp} 222.80n {vpp} 222.90n 0 230.30n 0 230.40n {vpp} 386.80n {vpp} 386.90n 0
+ 391.30n 0 391.40n {vpp})
vdwle dwle_in 0 pwl(0 {vpp} 2.80n {vpp} 2.90n 0 7.30n 0 7.40n {vpp} 12.80n {vpp} 12.90n 0
+ 20.30n 0 20.40n {vpp} 40.80n {vpp} 40.90n 0 48.30n 0 48.40n {vpp} 68.80n {vpp} 68.90n 0
+ 76.30n 0 76.40n {vpp} 96.80n {vpp} 96.90n 0 104.30n 0 104.40n {vpp} 124.80n {vpp} 124.90n 0
+ 132.30n 0 132.40n {vpp} 152.80n {vpp} 152.90n 0 160.30n 0 160.40n {vpp} 180.80n {vpp} 180.90n 0
+ 188.30n 0 188.40n {vpp} 208.80n {vpp} 208.90n 0 216.30n 0 216.40n {vpp} 236.80n {vpp} 236.90n 0
+ 241.30n 0 241.40n {vpp} 256.80n {vpp} 256.90n 0 261.30n 0 261.40n {vpp} 276.80n {vpp} 276.90n 0
+ 281.30n 0 281.40n {vpp} 296.80n {vpp} 296.90n 0 301.30n 0 301.40n {vpp} 316.80n {vpp} 316.90n 0
+ 321.30n 0 321.40n {vpp} 336.80n {vpp} 336.90n 0 341.30n 0 341.40n {vpp} 356.80n {vpp} 356.90n 0
+ 361.30n 0 361.40n {vpp} 376.80n {vpp} 376.90n 0 381.30n 0 381.40n {vpp})
vdwlo dwlo_in 0 pwl(0 {vpp} 26.80n {vpp} 26.90n 0 34.30n 0 34.40n {vpp} 54.80n {vpp} 54.90n 0
+ 62.30n 0 62.40n {vpp} 82.80n {vpp} 82.90n 0 90.30n 0 90.40n {vpp} 110.80n {vpp} 110.90n 0
+ 118.30n 0 118.40n {vpp} 138.80n {vpp} 138.90n 0 146.30n 0 146.40n {vpp} 166.80n {vpp} 166.90n 0
+ 174.30n 0 174.40n {vpp} 194.80n {vpp} 194.90n 0 202.30n 0 202.40n {vpp} 222.80n {vpp} 222.90n 0
+ 230.30n 0 230.40n {vpp} 246.80n {vpp} 246.90n 0 251.30n 0 251.40n {vpp} 266.80n {vpp} 266.90n 0
+ 271.30n 0 271.40n {vpp} 286.80n {vpp} 286.90n 0 291.30n 0 291.40n {vpp} 306.80n {vpp} 306.90n 0
+ 311.30n 0 311.40n {vpp} 326.80n {vpp} 326.90n 0 331.30n 0 331.40n {vpp} 346.80n {vpp} 346.90n 0
+ 351.30n 0 351.40n {vpp} 366.80n {vpp} 366.90n 0 371.30n 0 371.40n {vpp} 386.80n {vpp} 386.90n 0
+ 391.30n 0 391.40n {vpp})

viso iso_in 0 pwl(0 0 3.80n 0 3.90n {vpp} 6.00n {vpp} 6.10n 0
+ 237.80n 0 237.90n {vpp} 238.60n {vpp} 238.70n 0
+ 247.80n 0 247.90n {vpp} 248.60n {vpp} 248.70n 0
+ 257.80n 0 257.90n {vpp} 258.60n {vpp} 258.70n 0
+ 267.80n 0 267.90n {vpp} 268.60n {vpp} 268.70n 0
+ 277.80n 0 277.90n {vpp} 278.60n {vpp} 278.70n 0
+ 287.80n 0 287.90n {vpp} 288.60n {vpp} 288.70n 0
+ 297.80n 0 297.90n {vpp} 298.60n {vpp} 298.70n 0
+ 307.80n 0 307.90n {vpp} 308.60n {vpp} 308.70n 0
+ 317.80n 0 317.90n {vpp} 318.60n {vpp} 318.70n 0
+ 327.80n 0 327.90n {vpp} 328.60n {vpp} 328.70n 0
+ 337.80n 0 337.90n {vpp} 338.60n {vpp} 338.70n 0
+ 347.80n 0 347.90n {vpp} 348.60n {vpp} 348.70n 0
+ 357.80n 0 357.90n {vpp} 358.60n {vpp} 358.70n 0
+ 367.80n 0 367.90n {vpp} 368.60n {vpp} 368.70n 0
+ 377.80n 0 377.90n {vpp} 378.60n {vpp} 378.70n 0
+ 387.80n 0 387.90n {vpp} 388.60n {vpp} 388.70n 0)

* control through kit buffers
vpre pre_src 0 pwl(0 {vdd} 2.00n {vdd} 2.10n 0 8.30n 0 8.40n {vdd} 12.00n {vdd} 12.10n 0
+ 21.30n 0 21.40n {vdd} 26.00n {vdd} 26.10n 0 35.30n 0 35.40n {vdd} 40.00n {vdd} 40.10n 0
+ 49.30n 0 49.40n {vdd} 54.00n {vdd} 54.10n 0 63.30n 0 63.40n {vdd} 68.00n {vdd} 68.10n 0
+ 77.30n 0 77.40n {vdd} 82.00n {vdd} 82.10n 0 91.30n 0 91.40n {vdd} 96.00n {vdd} 96.10n 0
+ 105.30n 0 105.40n {vdd} 110.00n {vdd} 110.10n 0 119.30n 0 119.40n {vdd} 124.00n {vdd} 124.10n 0
+ 133.30n 0 133.40n {vdd} 138.00n {vdd} 138.10n 0 147.30n 0 147.40n {vdd} 152.00n {vdd} 152.10n 0
+ 161.30n 0 161.40n {vdd} 166.00n {vdd} 166.10n 0 175.30n 0 175.40n {vdd} 180.00n {vdd} 180.10n 0
+ 189.30n 0 189.40n {vdd} 194.00n {vdd} 194.10n 0 203.30n 0 203.40n {vdd} 208.00n {vdd} 208.10n 0
+ 217.30n 0 217.40n {vdd} 222.00n {vdd} 222.10n 0 231.30n 0 231.40n {vdd} 236.00n {vdd} 236.10n 0
+ 242.30n 0 242.40n {vdd} 246.00n {vdd} 246.10n 0 252.30n 0 252.40n {vdd} 256.00n {vdd} 256.10n 0
+ 262.30n 0 262.40n {vdd} 266.00n {vdd} 266.10n 0 272.30n 0 272.40n {vdd} 276.00n {vdd} 276.10n 0
+ 282.30n 0 282.40n {vdd} 286.00n {vdd} 286.10n 0 292.30n 0 292.40n {vdd} 296.00n {vdd} 296.10n 0
+ 302.30n 0 302.40n {vdd} 306.00n {vdd} 306.10n 0 312.30n 0 312.40n {vdd} 316.00n {vdd} 316.10n 0
+ 322.30n 0 322.40n {vdd} 326.00n {vdd} 326.10n 0 332.30n 0 332.40n {vdd} 336.00n {vdd} 336.10n 0
+ 342.30n 0 342.40n {vdd} 346.00n {vdd} 346.10n 0 352.30n 0 352.40n {vdd} 356.00n {vdd} 356.10n 0
+ 362.30n 0 362.40n {vdd} 366.00n {vdd} 366.10n 0 372.30n 0 372.40n {vdd} 376.00n {vdd} 376.10n 0
+ 382.30n 0 382.40n {vdd} 386.00n {vdd} 386.10n 0 392.30n 0 392.40n {vdd})
vsae sae_src 0 pwl(0 0 3.80n 0 3.90n {vdd} 7.80n {vdd} 7.90n 0 13.80n 0 13.90n {vdd}
+ 20.80n {vdd} 20.90n 0 27.80n 0 27.90n {vdd} 34.80n {vdd} 34.90n 0 41.80n 0 41.90n {vdd}
+ 48.80n {vdd} 48.90n 0 55.80n 0 55.90n {vdd} 62.80n {vdd} 62.90n 0 69.80n 0 69.90n {vdd}
+ 76.80n {vdd} 76.90n 0 83.80n 0 83.90n {vdd} 90.80n {vdd} 90.90n 0 97.80n 0 97.90n {vdd}
+ 104.80n {vdd} 104.90n 0 111.80n 0 111.90n {vdd} 118.80n {vdd} 118.90n 0 125.80n 0 125.90n {vdd}
+ 132.80n {vdd} 132.90n 0 139.80n 0 139.90n {vdd} 146.80n {vdd} 146.90n 0 153.80n 0 153.90n {vdd}
+ 160.80n {vdd} 160.90n 0 167.80n 0 167.90n {vdd} 174.80n {vdd} 174.90n 0 181.80n 0 181.90n {vdd}
+ 188.80n {vdd} 188.90n 0 195.80n 0 195.90n {vdd} 202.80n {vdd} 202.90n 0 209.80n 0 209.90n {vdd}
+ 216.80n {vdd} 216.90n 0 223.80n 0 223.90n {vdd} 230.80n {vdd} 230.90n 0 237.80n 0 237.90n {vdd}
+ 241.80n {vdd} 241.90n 0 247.80n 0 247.90n {vdd} 251.80n {vdd} 251.90n 0 257.80n 0 257.90n {vdd}
+ 261.80n {vdd} 261.90n 0 267.80n 0 267.90n {vdd} 271.80n {vdd} 271.90n 0 277.80n 0 277.90n {vdd}
+ 281.80n {vdd} 281.90n 0 287.80n 0 287.90n {vdd} 291.80n {vdd} 291.90n 0 297.80n 0 297.90n {vdd}
+ 301.80n {vdd} 301.90n 0 307.80n 0 307.90n {vdd} 311.80n {vdd} 311.90n 0 317.80n 0 317.90n {vdd}
+ 321.80n {vdd} 321.90n 0 327.80n 0 327.90n {vdd} 331.80n {vdd} 331.90n 0 337.80n 0 337.90n {vdd}
+ 341.80n {vdd} 341.90n 0 347.80n 0 347.90n {vdd} 351.80n {vdd} 351.90n 0 357.80n 0 357.90n {vdd}
+ 361.80n {vdd} 361.90n 0 367.80n 0 367.90n {vdd} 371.80n {vdd} 371.90n 0 377.80n 0 377.90n {vdd}
+ 381.80n {vdd} 381.90n 0 387.80n 0 387.90n {vdd} 391.80n {vdd} 391.90n 0)
vsaeb saeb_src 0 pwl(0 {vdd} 3.80n {vdd} 3.90n 0 7.80n 0 7.90n {vdd} 13.80n {vdd} 13.90n 0
+ 20.80n 0 20.90n {vdd} 27.80n {vdd} 27.90n 0 34.80n 0 34.90n {vdd} 41.80n {vdd} 41.90n 0
+ 48.80n 0 48.90n {vdd} 55.80n {vdd} 55.90n 0 62.80n 0 62.90n {vdd} 69.80n {vdd} 69.90n 0
+ 76.80n 0 76.90n {vdd} 83.80n {vdd} 83.90n 0 90.80n 0 90.90n {vdd} 97.80n {vdd} 97.90n 0
+ 104.80n 0 104.90n {vdd} 111.80n {vdd} 111.90n 0 118.80n 0 118.90n {vdd} 125.80n {vdd} 125.90n 0
+ 132.80n 0 132.90n {vdd} 139.80n {vdd} 139.90n 0 146.80n 0 146.90n {vdd} 153.80n {vdd} 153.90n 0
+ 160.80n 0 160.90n {vdd} 167.80n {vdd} 167.90n 0 174.80n 0 174.90n {vdd} 181.80n {vdd} 181.90n 0
+ 188.80n 0 188.90n {vdd} 195.80n {vdd} 195.90n 0 202.80n 0 202.90n {vdd} 209.80n {vdd} 209.90n 0
+ 216.80n 0 216.90n {vdd} 223.80n {vdd} 223.90n 0 230.80n 0 230.90n {vdd} 237.80n {vdd} 237.90n 0
+ 241.80n 0 241.90n {vdd} 247.80n {vdd} 247.90n 0 251.80n 0 251.90n {vdd} 257.80n {vdd} 257.90n 0
+ 261.80n 0 261.90n {vdd} 267.80n {vdd} 267.90n 0 271.80n 0 271.90n {vdd} 277.80n {vdd} 277.90n 0
+ 281.80n 0 281.90n {vdd} 287.80n {vdd} 287.90n 0 291.80n 0 291.90n {vdd} 297.80n {vdd} 297.90n 0
+ 301.80n 0 301.90n {vdd} 307.80n {vdd} 307.90n 0 311.80n 0 311.90n {vdd} 317.80n {vdd} 317.90n 0
+ 321.80n 0 321.90n {vdd} 327.80n {vdd} 327.90n 0 331.80n 0 331.90n {vdd} 337.80n {vdd} 337.90n 0
+ 341.80n 0 341.90n {vdd} 347.80n {vdd} 347.90n 0 351.80n 0 351.90n {vdd} 357.80n {vdd} 357.90n 0
+ 361.80n 0 361.90n {vdd} 367.80n {vdd} 367.90n 0 371.80n 0 371.90n {vdd} 377.80n {vdd} 377.90n 0
+ 381.80n 0 381.90n {vdd} 387.80n {vdd} 387.90n 0 391.80n 0 391.90n {vdd})
vwde wde_src 0 pwl(0 0 12.10n 0 12.20n {vdd} 20.80n {vdd} 20.90n 0 26.10n 0 26.20n {vdd}
+ 34.80n {vdd} 34.90n 0 40.10n 0 40.20n {vdd} 48.80n {vdd} 48.90n 0 54.10n 0 54.20n {vdd}
+ 62.80n {vdd} 62.90n 0 68.10n 0 68.20n {vdd} 76.80n {vdd} 76.90n 0 82.10n 0 82.20n {vdd}
+ 90.80n {vdd} 90.90n 0 96.10n 0 96.20n {vdd} 104.80n {vdd} 104.90n 0 110.10n 0 110.20n {vdd}
+ 118.80n {vdd} 118.90n 0 124.10n 0 124.20n {vdd} 132.80n {vdd} 132.90n 0 138.10n 0 138.20n {vdd}
+ 146.80n {vdd} 146.90n 0 152.10n 0 152.20n {vdd} 160.80n {vdd} 160.90n 0 166.10n 0 166.20n {vdd}
+ 174.80n {vdd} 174.90n 0 180.10n 0 180.20n {vdd} 188.80n {vdd} 188.90n 0 194.10n 0 194.20n {vdd}
+ 202.80n {vdd} 202.90n 0 208.10n 0 208.20n {vdd} 216.80n {vdd} 216.90n 0 222.10n 0 222.20n {vdd}
+ 230.80n {vdd} 230.90n 0)
xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4
xbwde wde_src vss vss vdd vdd wde sky130_fd_sc_hd__buf_4

* Write data. The core registers din at every access, so in each read din takes the
* complement of the data being read as pre falls, which couples against the signal.
vdin0 din0_src 0 pwl(0 0 38.00n 0 38.10n {vdd} 66.00n {vdd} 66.10n 0 94.00n 0 94.10n {vdd}
+ 122.00n {vdd} 122.10n 0 150.00n 0 150.10n {vdd} 178.00n {vdd} 178.10n 0 206.00n 0 206.10n {vdd}
+ 234.00n {vdd} 234.10n 0 236.10n 0 236.20n {vdd*toggle} 244.00n {vdd*toggle} 244.10n 0
+ 246.10n 0 246.20n {vdd*toggle} 254.00n {vdd*toggle} 254.10n {vdd}
+ 256.10n {vdd} 256.20n {vdd*(1-toggle)} 264.00n {vdd*(1-toggle)} 264.10n {vdd}
+ 266.10n {vdd} 266.20n {vdd*(1-toggle)} 274.00n {vdd*(1-toggle)} 274.10n 0
+ 276.10n 0 276.20n {vdd*toggle} 284.00n {vdd*toggle} 284.10n 0 286.10n 0 286.20n {vdd*toggle}
+ 294.00n {vdd*toggle} 294.10n {vdd} 296.10n {vdd} 296.20n {vdd*(1-toggle)}
+ 304.00n {vdd*(1-toggle)} 304.10n {vdd} 306.10n {vdd} 306.20n {vdd*(1-toggle)}
+ 314.00n {vdd*(1-toggle)} 314.10n 0 316.10n 0 316.20n {vdd*toggle} 324.00n {vdd*toggle} 324.10n 0
+ 326.10n 0 326.20n {vdd*toggle} 334.00n {vdd*toggle} 334.10n {vdd}
+ 336.10n {vdd} 336.20n {vdd*(1-toggle)} 344.00n {vdd*(1-toggle)} 344.10n {vdd}
+ 346.10n {vdd} 346.20n {vdd*(1-toggle)} 354.00n {vdd*(1-toggle)} 354.10n 0
+ 356.10n 0 356.20n {vdd*toggle} 364.00n {vdd*toggle} 364.10n 0 366.10n 0 366.20n {vdd*toggle}
+ 374.00n {vdd*toggle} 374.10n {vdd} 376.10n {vdd} 376.20n {vdd*(1-toggle)}
+ 384.00n {vdd*(1-toggle)} 384.10n {vdd} 386.10n {vdd} 386.20n {vdd*(1-toggle)})
vdin1 din1_src 0 pwl(0 0 66.00n 0 66.10n {vdd} 122.00n {vdd} 122.10n 0 178.00n 0 178.10n {vdd}
+ 234.00n {vdd} 234.10n 0 236.10n 0 236.20n {vdd*toggle} 244.00n {vdd*toggle} 244.10n 0
+ 246.10n 0 246.20n {vdd*toggle} 254.00n {vdd*toggle} 254.10n 0 256.10n 0 256.20n {vdd*toggle}
+ 264.00n {vdd*toggle} 264.10n 0 266.10n 0 266.20n {vdd*toggle} 274.00n {vdd*toggle} 274.10n {vdd}
+ 276.10n {vdd} 276.20n {vdd*(1-toggle)} 284.00n {vdd*(1-toggle)} 284.10n {vdd}
+ 286.10n {vdd} 286.20n {vdd*(1-toggle)} 294.00n {vdd*(1-toggle)} 294.10n {vdd}
+ 296.10n {vdd} 296.20n {vdd*(1-toggle)} 304.00n {vdd*(1-toggle)} 304.10n {vdd}
+ 306.10n {vdd} 306.20n {vdd*(1-toggle)} 314.00n {vdd*(1-toggle)} 314.10n 0
+ 316.10n 0 316.20n {vdd*toggle} 324.00n {vdd*toggle} 324.10n 0 326.10n 0 326.20n {vdd*toggle}
+ 334.00n {vdd*toggle} 334.10n 0 336.10n 0 336.20n {vdd*toggle} 344.00n {vdd*toggle} 344.10n 0
+ 346.10n 0 346.20n {vdd*toggle} 354.00n {vdd*toggle} 354.10n {vdd}
+ 356.10n {vdd} 356.20n {vdd*(1-toggle)} 364.00n {vdd*(1-toggle)} 364.10n {vdd}
+ 366.10n {vdd} 366.20n {vdd*(1-toggle)} 374.00n {vdd*(1-toggle)} 374.10n {vdd}
+ 376.10n {vdd} 376.20n {vdd*(1-toggle)} 384.00n {vdd*(1-toggle)} 384.10n {vdd}
+ 386.10n {vdd} 386.20n {vdd*(1-toggle)})
vdin2 din2_src 0 pwl(0 0 122.00n 0 122.10n {vdd} 234.00n {vdd} 234.10n 0
+ 236.10n 0 236.20n {vdd*toggle} 244.00n {vdd*toggle} 244.10n 0 246.10n 0 246.20n {vdd*toggle}
+ 254.00n {vdd*toggle} 254.10n 0 256.10n 0 256.20n {vdd*toggle} 264.00n {vdd*toggle} 264.10n 0
+ 266.10n 0 266.20n {vdd*toggle} 274.00n {vdd*toggle} 274.10n 0 276.10n 0 276.20n {vdd*toggle}
+ 284.00n {vdd*toggle} 284.10n 0 286.10n 0 286.20n {vdd*toggle} 294.00n {vdd*toggle} 294.10n 0
+ 296.10n 0 296.20n {vdd*toggle} 304.00n {vdd*toggle} 304.10n 0 306.10n 0 306.20n {vdd*toggle}
+ 314.00n {vdd*toggle} 314.10n {vdd} 316.10n {vdd} 316.20n {vdd*(1-toggle)}
+ 324.00n {vdd*(1-toggle)} 324.10n {vdd} 326.10n {vdd} 326.20n {vdd*(1-toggle)}
+ 334.00n {vdd*(1-toggle)} 334.10n {vdd} 336.10n {vdd} 336.20n {vdd*(1-toggle)}
+ 344.00n {vdd*(1-toggle)} 344.10n {vdd} 346.10n {vdd} 346.20n {vdd*(1-toggle)}
+ 354.00n {vdd*(1-toggle)} 354.10n {vdd} 356.10n {vdd} 356.20n {vdd*(1-toggle)}
+ 364.00n {vdd*(1-toggle)} 364.10n {vdd} 366.10n {vdd} 366.20n {vdd*(1-toggle)}
+ 374.00n {vdd*(1-toggle)} 374.10n {vdd} 376.10n {vdd} 376.20n {vdd*(1-toggle)}
+ 384.00n {vdd*(1-toggle)} 384.10n {vdd} 386.10n {vdd} 386.20n {vdd*(1-toggle)})
xbdin0 din0_src vss vss vdd vdd din0 sky130_fd_sc_hd__buf_4
xbdin1 din1_src vss vss vdd vdd din1 sky130_fd_sc_hd__buf_4
xbdin2 din2_src vss vss vdd vdd din2 sky130_fd_sc_hd__buf_4

* lean step, equal and opposite on each pair after pre falls in cycle 0
vinjp0 injp0_src 0 pwl(0 0 2.3n 0 2.4n {amp0/2} 7n {amp0/2} 7.1n 0)
vinjn0 injn0_src 0 pwl(0 0 2.3n 0 2.4n {-amp0/2} 7n {-amp0/2} 7.1n 0)
rinjp0 injp0_src injp0 1k
rinjn0 injn0_src injn0 1k
cinjp0 injp0 bl0 2f
cinjn0 injn0 blb0 2f
vinjp1 injp1_src 0 pwl(0 0 2.3n 0 2.4n {amp1/2} 7n {amp1/2} 7.1n 0)
vinjn1 injn1_src 0 pwl(0 0 2.3n 0 2.4n {-amp1/2} 7n {-amp1/2} 7.1n 0)
rinjp1 injp1_src injp1 1k
rinjn1 injn1_src injn1 1k
cinjp1 injp1 bl1 2f
cinjn1 injn1 blb1 2f
vinjp2 injp2_src 0 pwl(0 0 2.3n 0 2.4n {amp2/2} 7n {amp2/2} 7.1n 0)
vinjn2 injn2_src 0 pwl(0 0 2.3n 0 2.4n {-amp2/2} 7n {-amp2/2} 7.1n 0)
rinjp2 injp2_src injp2 1k
rinjn2 injn2_src injn2 1k
cinjp2 injp2 bl2 2f
cinjn2 injn2 blb2 2f

.ic v(xdut.sn0_0)={vdd/2} v(xdut.sn1_0)={vdd/2} v(xdut.sn2_0)={vdd/2}

.control
set num_threads=1
save bl0 blb0 bl1 blb1 bl2 blb2 sl0 slb0 sl1 slb1 sl2 slb2 sae iso vdd vpp

* write, read and the first lean point
tran 20p 396n 0 0.2n
let supply = 1e6
meas tran supply find v(vdd) at=1n
if supply > 1e5
  echo core3_sense: a measure failed
  quit 1
end
let half = supply/2
let high = 1e6
meas tran high find v(vpp) at=1n
if high > 1e5
  echo core3_sense: a measure failed
  quit 1
end
let high_half = high/2
let hold = 0.8*supply
let diff0 = v(bl0) - v(blb0)
let diff1 = v(bl1) - v(blb1)
let diff2 = v(bl2) - v(blb2)
let node0 = v(sl0) - v(slb0)
let node1 = v(sl1) - v(slb1)
let node2 = v(sl2) - v(slb2)

* Cycle 0: the latch nodes just ahead of the cut, and the decision, with no injected step
let step0 = 1e6
let step1 = 1e6
let step2 = 1e6
let dec0 = 1e6
let dec1 = 1e6
let dec2 = 1e6
meas tran step0 find node0 at=3.7n
meas tran step1 find node1 at=3.7n
meas tran step2 find node2 at=3.7n
meas tran dec0 find node0 at=6.5n
meas tran dec1 find node1 at=6.5n
meas tran dec2 find node2 at=6.5n
if step0 > 1e5 or step1 > 1e5 or step2 > 1e5 or dec0 > 1e5 or dec1 > 1e5 or dec2 > 1e5
  echo core3_sense: a measure failed
  quit 1
end
set rest0 = "$&step0"
set rest1 = "$&step1"
set rest2 = "$&step2"

* reads: line differential at sense enable, signed by the data, and the latch nodes'
* time to half rail. Pair i reads bit i of word r >> 1. A latch that never reaches
* half rail the right way round gets a sense time of 1e6 and fails its row.
let least = 1e6
let slow0 = 0
let slow1 = 0
let slow2 = 0
let row = 0
repeat 16
  let start = 236e-9 + 10e-9*row
  let stop = start + 5.3e-9
  let tsae = 1e6
  meas tran tsae when v(sae)=$&half rise=1 from=$&start to=$&stop
  if tsae > 1e5
    echo core3_sense: no sense enable in the read of row $&row
    quit 1
  end
  let word = floor(row/2 + 0.01)
  let bit0 = word - 2*floor(word/2 + 0.01)
  let bit1 = floor(word/2 + 0.01) - 2*floor(word/4 + 0.01)
  let bit2 = floor(word/4 + 0.01)
  let sd0 = (2*bit0 - 1)*diff0
  let sd1 = (2*bit1 - 1)*diff1
  let sd2 = (2*bit2 - 1)*diff2
  let sn0 = (2*bit0 - 1)*node0
  let sn1 = (2*bit1 - 1)*node1
  let sn2 = (2*bit2 - 1)*node2
  let at0 = 1e6
  let at1 = 1e6
  let at2 = 1e6
  meas tran at0 find sd0 at=$&tsae
  meas tran at1 find sd1 at=$&tsae
  meas tran at2 find sd2 at=$&tsae
  if at0 > 1e5 or at1 > 1e5 or at2 > 1e5
    echo core3_sense: a measure failed
    quit 1
  end
  if at0 < least
    let least = at0
  end
  if at1 < least
    let least = at1
  end
  if at2 < least
    let least = at2
  end
  let tup = 1e6
  meas tran tup when v(iso)=$&high_half rise=1 from=$&tsae to=$&stop
  let held0 = -1e6
  let held1 = -1e6
  let held2 = -1e6
  if tup < 1e5
    meas tran held0 find sn0 at=$&tup
    meas tran held1 find sn1 at=$&tup
    meas tran held2 find sn2 at=$&tup
  end
  let held0 = abs(held0)
  let held1 = abs(held1)
  let held2 = abs(held2)
  if held0 < hold or held1 < hold or held2 < hold
    echo core3_sense: iso rose before every latch held 80% of the rails in the read of row $&row
    quit 1
  end
  let th0 = 1e6
  let th1 = 1e6
  let th2 = 1e6
  meas tran th0 when sn0=$&half rise=1 from=$&tsae to=$&stop
  meas tran th1 when sn1=$&half rise=1 from=$&tsae to=$&stop
  meas tran th2 when sn2=$&half rise=1 from=$&tsae to=$&stop
  if th0 - tsae > slow0
    let slow0 = th0 - tsae
  end
  if th1 - tsae > slow1
    let slow1 = th1 - tsae
  end
  if th2 - tsae > slow2
    let slow2 = th2 - tsae
  end
  let row = row + 1
end
let bl_diff = 1000*least
let sense0 = 1e9*slow0
let sense1 = 1e9*slow1
let sense2 = 1e9*slow2
if slow0 > 1e5 or slow1 > 1e5 or slow2 > 1e5
  echo core3_sense: a latch did not reach half rail the right way round
end
set bl_diff_text = "$&bl_diff"
set sense0_text = "$&sense0"
set sense1_text = "$&sense1"
set sense2_text = "$&sense2"

* lean of each latch by bisection on its injected step, all three at once
* The step is injected on the lines and read on the latch nodes just ahead of the cut.
* The lean is the node differential at which the decision flips, less the one with no
* step, so what pre, pre_b, the word lines and the cut leave on the nodes counts in it.
* Each tran opens a new plot, so the state is kept in variables.
set lo0 = -8
set hi0 = 8
set lo1 = -8
set hi1 = 8
set lo2 = -8
set hi2 = 8
set amp0_now = 0
set amp1_now = 0
set amp2_now = 0
set first = 1
repeat 11
  if $first = 0
    alterparam amp0 = $amp0_now
    alterparam amp1 = $amp1_now
    alterparam amp2 = $amp2_now
    reset
    tran 20p 6.6n 0 0.2n
    let node0 = v(sl0) - v(slb0)
    let node1 = v(sl1) - v(slb1)
    let node2 = v(sl2) - v(slb2)
    let step0 = 1e6
    let step1 = 1e6
    let step2 = 1e6
    let dec0 = 1e6
    let dec1 = 1e6
    let dec2 = 1e6
    meas tran step0 find node0 at=3.7n
    meas tran step1 find node1 at=3.7n
    meas tran step2 find node2 at=3.7n
    meas tran dec0 find node0 at=6.5n
    meas tran dec1 find node1 at=6.5n
    meas tran dec2 find node2 at=6.5n
    if step0 > 1e5 or step1 > 1e5 or step2 > 1e5 or dec0 > 1e5 or dec1 > 1e5 or dec2 > 1e5
      echo core3_sense: a measure failed
      quit 1
    end
  end
  if dec0 > 0
    set hi0 = $amp0_now
    set dhi0 = "$&step0"
  else
    set lo0 = $amp0_now
    set dlo0 = "$&step0"
  end
  if dec1 > 0
    set hi1 = $amp1_now
    set dhi1 = "$&step1"
  else
    set lo1 = $amp1_now
    set dlo1 = "$&step1"
  end
  if dec2 > 0
    set hi2 = $amp2_now
    set dhi2 = "$&step2"
  else
    set lo2 = $amp2_now
    set dlo2 = "$&step2"
  end
  let mid = ($lo0 + $hi0)/2
  set amp0_now = "$&mid"
  let mid = ($lo1 + $hi1)/2
  set amp1_now = "$&mid"
  let mid = ($lo2 + $hi2)/2
  set amp2_now = "$&mid"
  set first = 0
end

* A lean beyond the injected range (about 140 mV on the nodes) is printed as the step at
* the range's end, which bounds it and fails the row.
if $?dlo0 = 0
  echo core3_sense: lean 0 lies below the injected range
  set dlo0 = $dhi0
end
if $?dhi0 = 0
  echo core3_sense: lean 0 lies above the injected range
  set dhi0 = $dlo0
end
if $?dlo1 = 0
  echo core3_sense: lean 1 lies below the injected range
  set dlo1 = $dhi1
end
if $?dhi1 = 0
  echo core3_sense: lean 1 lies above the injected range
  set dhi1 = $dlo1
end
if $?dlo2 = 0
  echo core3_sense: lean 2 lies below the injected range
  set dlo2 = $dhi2
end
if $?dhi2 = 0
  echo core3_sense: lean 2 lies above the injected range
  set dhi2 = $dlo2
end
let lean0 = 500*($dlo0 + $dhi0) - 1000*$rest0
let lean1 = 500*($dlo1 + $dhi1) - 1000*$rest1
let lean2 = 500*($dlo2 + $dhi2) - 1000*$rest2

echo bl_diff_mv = $bl_diff_text
echo lean_mv_0 = $&lean0
echo lean_mv_1 = $&lean1
echo lean_mv_2 = $&lean2
echo sense_ns_0 = $sense0_text
echo sense_ns_1 = $sense1_text
echo sense_ns_2 = $sense2_text
.endc
.end
