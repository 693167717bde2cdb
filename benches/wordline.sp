ormsense word-line driver: rise, fall and unselected excursion

* supplies
vdd VDD 0 {vdd}
vpp VPP 0 {vpp}
vss VSS 0 0
vhsrc hsrc 0 {vdd/2}
rhalf hsrc VHALF 1k

* one word line: wire and eight access devices with their storage nodes
.subckt wordline_load near VHALF VSS
cnear near VSS 4f
rwire near far 200
cfar far VSS 4f
xa0 VHALF far s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 VHALF far s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 VHALF far s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 VHALF far s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4 VHALF far s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5 VHALF far s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6 VHALF far s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa7 VHALF far s7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cs0 s0 VSS 25f
cs1 s1 VSS 25f
cs2 s2 VSS 25f
cs3 s3 VSS 25f
cs4 s4 VSS 25f
cs5 s5 VSS 25f
cs6 s6 VSS 25f
cs7 s7 VSS 25f
.ends

* stimulus
* Row 5 (odd) in the first access, row 10 (even) in the second, so every
* address bit changes between them. wl_en rises 0.6 ns after the address, as
* the control block gives it after its own decode wait.
vsa3 sa3 0 pwl(0 0 21n 0 21.1n {vdd})
vsa2 sa2 0 pwl(0 0 1n 0 1.1n {vdd} 21n {vdd} 21.1n 0)
vsa1 sa1 0 pwl(0 0 21n 0 21.1n {vdd})
vsa0 sa0 0 pwl(0 0 1n 0 1.1n {vdd} 21n {vdd} 21.1n 0)
vsen sen 0 pwl(0 0 1.6n 0 1.7n {vdd} 11n {vdd} 11.1n 0 21.6n 0 21.7n {vdd} 31n {vdd} 31.1n 0)
rsa3 sa3 ia3 100
rsa2 sa2 ia2 100
rsa1 sa1 ia1 100
rsa0 sa0 ia0 100
rsen sen ien 100
xba3 ia3 VSS VSS VDD VDD ra3 sky130_fd_sc_hd__buf_2
xba2 ia2 VSS VSS VDD VDD ra2 sky130_fd_sc_hd__buf_2
xba1 ia1 VSS VSS VDD VDD ra1 sky130_fd_sc_hd__buf_2
xba0 ia0 VSS VSS VDD VDD ra0 sky130_fd_sc_hd__buf_2
xben ien VSS VSS VDD VDD wl_en sky130_fd_sc_hd__buf_4

* driver under test
xdut ra3 ra2 ra1 ra0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo VDD VPP VSS wordline_driver

* word-line loads
xl0 wl0 VHALF VSS wordline_load
xl1 wl1 VHALF VSS wordline_load
xl2 wl2 VHALF VSS wordline_load
xl3 wl3 VHALF VSS wordline_load
xl4 wl4 VHALF VSS wordline_load
xl5 wl5 VHALF VSS wordline_load
xl6 wl6 VHALF VSS wordline_load
xl7 wl7 VHALF VSS wordline_load
xl8 wl8 VHALF VSS wordline_load
xl9 wl9 VHALF VSS wordline_load
xl10 wl10 VHALF VSS wordline_load
xl11 wl11 VHALF VSS wordline_load
xl12 wl12 VHALF VSS wordline_load
xl13 wl13 VHALF VSS wordline_load
xl14 wl14 VHALF VSS wordline_load
xl15 wl15 VHALF VSS wordline_load
xle dwle VHALF VSS wordline_load
xlo dwlo VHALF VSS wordline_load

.control
set num_threads=1
save v(VDD) v(VPP) v(wl_en) v(ra3) v(xdut.pa1) v(xdut.pa2) v(xdut.pb1) v(xdut.pb2)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl11) v(wl12) v(wl13)
+ v(wl14) v(wl15) v(dwlo) v(xl5.far) v(xl10.far) v(xle.far) v(xlo.far)
tran 5p 40n
let half = v(VDD)[0]/2
let high = 0.9*v(VPP)[0]

* A measure that fails keeps the value it had, so each starts from a value
* that the checks below reject.
let rise = -1*unitvec(4)
let fall = -1*unitvec(4)
let predecode = -1*unitvec(5)
let peak = -10*unitvec(17)

* rise, wl_en at VDD/2 to the far end at 90% of VPP
meas tran rise_odd trig v(wl_en) val=$&half rise=1 targ v(xl5.far) val=$&high rise=1
meas tran rise_dummy_odd trig v(wl_en) val=$&half rise=1 targ v(xlo.far) val=$&high rise=1
meas tran rise_even trig v(wl_en) val=$&half rise=2 targ v(xl10.far) val=$&high rise=1
meas tran rise_dummy_even trig v(wl_en) val=$&half rise=2 targ v(xle.far) val=$&high rise=1

* fall, wl_en at VDD/2 to the far end below 0.3 V
meas tran fall_odd trig v(wl_en) val=$&half fall=1 targ v(xl5.far) val=0.3 fall=1
meas tran fall_dummy_odd trig v(wl_en) val=$&half fall=1 targ v(xlo.far) val=0.3 fall=1
meas tran fall_even trig v(wl_en) val=$&half fall=2 targ v(xl10.far) val=0.3 fall=1
meas tran fall_dummy_even trig v(wl_en) val=$&half fall=2 targ v(xle.far) val=0.3 fall=1

* predecode, address pin to the last predecode output
meas tran ra_first when v(ra3)=$&half rise=1
meas tran pa1_done when v(xdut.pa1)=$&half fall=1
meas tran pa2_done when v(xdut.pa2)=$&half rise=1
meas tran pb1_done when v(xdut.pb1)=$&half fall=1
meas tran pb2_done when v(xdut.pb2)=$&half rise=1

* unselected word lines in the second access
meas tran peak0 max v(wl0) from=20n to=40n
meas tran peak1 max v(wl1) from=20n to=40n
meas tran peak2 max v(wl2) from=20n to=40n
meas tran peak3 max v(wl3) from=20n to=40n
meas tran peak4 max v(wl4) from=20n to=40n
meas tran peak5 max v(wl5) from=20n to=40n
meas tran peak6 max v(wl6) from=20n to=40n
meas tran peak7 max v(wl7) from=20n to=40n
meas tran peak8 max v(wl8) from=20n to=40n
meas tran peak9 max v(wl9) from=20n to=40n
meas tran peak11 max v(wl11) from=20n to=40n
meas tran peak12 max v(wl12) from=20n to=40n
meas tran peak13 max v(wl13) from=20n to=40n
meas tran peak14 max v(wl14) from=20n to=40n
meas tran peak15 max v(wl15) from=20n to=40n
meas tran peak_dummy max v(dwlo) from=20n to=40n
meas tran peak_far5 max v(xl5.far) from=20n to=40n

let rise[0] = rise_odd
let rise[1] = rise_dummy_odd
let rise[2] = rise_even
let rise[3] = rise_dummy_even
let fall[0] = fall_odd
let fall[1] = fall_dummy_odd
let fall[2] = fall_even
let fall[3] = fall_dummy_even
let predecode[0] = ra_first
let predecode[1] = pa1_done
let predecode[2] = pa2_done
let predecode[3] = pb1_done
let predecode[4] = pb2_done
let peak[0] = peak0
let peak[1] = peak1
let peak[2] = peak2
let peak[3] = peak3
let peak[4] = peak4
let peak[5] = peak5
let peak[6] = peak6
let peak[7] = peak7
let peak[8] = peak8
let peak[9] = peak9
let peak[10] = peak11
let peak[11] = peak12
let peak[12] = peak13
let peak[13] = peak14
let peak[14] = peak15
let peak[15] = peak_dummy
let peak[16] = peak_far5

if vecmin(rise) <= 0 or vecmin(fall) <= 0 or vecmin(predecode) <= 0 or vecmin(peak) < -5
  echo "wordline: a measure failed"
  quit 1
end

let wl_rise_ns = vecmax(rise)*1e9
let wl_fall_ns = vecmax(fall)*1e9
let predecode_ns = (vecmax(predecode[1,4]) - ra_first)*1e9
let wl_glitch_v = vecmax(peak)
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "predecode_ns = $&predecode_ns"
echo "wl_glitch_v = $&wl_glitch_v"
.endc
.end
