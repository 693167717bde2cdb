power_up: word lines while VDD and VPP ramp in either order

.include spice/ormsense.spice
.options klu

* Each supply ramps in 100 ns, the second starting 40 ns after the first is up.
* VDD first, then VPP first, with clk and en low throughout. The ramp is short for a
* supply, but the worst peak comes with VPP near 1 V, where the word-line driver sits
* between its rails at any ramp rate. Ramps of 2 us gave lower peaks (0.24 V and 0.13 V
* against 0.28 V and 0.18 V at tt_1v80_27C, schematic, before the word-line clamp).
.param vdd_at=10n vpp_at=150n
.param ramp=100n

* supplies
vvdd VDD 0 pwl(0 0 {vdd_at} 0 {vdd_at+ramp} {vdd})
vvpp VPP 0 pwl(0 0 {vpp_at} 0 {vpp_at+ramp} {vpp})
vvhalf vhalf_source 0 pwl(0 0 {vdd_at} 0 {vdd_at+ramp} {vdd/2})
rvhalf vhalf_source VHALF 1k
vvss VSS 0 0

* clock held low through a kit buffer
vclk clk_source 0 0
xclk clk_source VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_8

* every input low, from drivers that ramp with VDD
ven en_source 0 0
xben en_source VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xbwe en_source VSS VSS VDD VDD we sky130_fd_sc_hd__buf_2
xba3 en_source VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2
xba2 en_source VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_2
xba1 en_source VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_2
xba0 en_source VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
xbd7 en_source VSS VSS VDD VDD d7 sky130_fd_sc_hd__buf_2
xbd6 en_source VSS VSS VDD VDD d6 sky130_fd_sc_hd__buf_2
xbd5 en_source VSS VSS VDD VDD d5 sky130_fd_sc_hd__buf_2
xbd4 en_source VSS VSS VDD VDD d4 sky130_fd_sc_hd__buf_2
xbd3 en_source VSS VSS VDD VDD d3 sky130_fd_sc_hd__buf_2
xbd2 en_source VSS VSS VDD VDD d2 sky130_fd_sc_hd__buf_2
xbd1 en_source VSS VSS VDD VDD d1 sky130_fd_sc_hd__buf_2
xbd0 en_source VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_2
xbt3 en_source VSS VSS VDD VDD t3 sky130_fd_sc_hd__buf_2
xbt2 en_source VSS VSS VDD VDD t2 sky130_fd_sc_hd__buf_2
xbt1 en_source VSS VSS VDD VDD t1 sky130_fd_sc_hd__buf_2
xbt0 en_source VSS VSS VDD VDD t0 sky130_fd_sc_hd__buf_2
xbfast en_source VSS VSS VDD VDD fast sky130_fd_sc_hd__buf_2

* macro
xmac clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0 fast
+ q7 q6 q5 q4 q3 q2 q1 q0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ VDD VPP VHALF VSS ormsense

* pin loads
cq7 q7 0 5f
cq6 q6 0 5f
cq5 q5 0 5f
cq4 q4 0 5f
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f
xpin7 dout7 VSS VSS VDD VDD pin_load7 sky130_fd_sc_hd__inv_1
xpin6 dout6 VSS VSS VDD VDD pin_load6 sky130_fd_sc_hd__inv_1
xpin5 dout5 VSS VSS VDD VDD pin_load5 sky130_fd_sc_hd__inv_1
xpin4 dout4 VSS VSS VDD VDD pin_load4 sky130_fd_sc_hd__inv_1
xpin3 dout3 VSS VSS VDD VDD pin_load3 sky130_fd_sc_hd__inv_1
xpin2 dout2 VSS VSS VDD VDD pin_load2 sky130_fd_sc_hd__inv_1
xpin1 dout1 VSS VSS VDD VDD pin_load1 sky130_fd_sc_hd__inv_1
xpin0 dout0 VSS VSS VDD VDD pin_load0 sky130_fd_sc_hd__inv_1
cpin7 dout7 0 10f
cpin6 dout6 0 10f
cpin5 dout5 0 10f
cpin4 dout4 0 10f
cpin3 dout3 0 10f
cpin2 dout2 0 10f
cpin1 dout1 0 10f
cpin0 dout0 0 10f

.control
set num_threads=1
save v(VDD) v(VPP) v(clk) v(xmac.wl_en) v(xmac.wl0) v(xmac.wl1) v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7) v(xmac.wl8) v(xmac.wl9) v(xmac.wl10) v(xmac.wl11) v(xmac.wl12) v(xmac.wl13) v(xmac.wl14) v(xmac.wl15) v(xmac.dwle) v(xmac.dwlo)
* Order 1 ramps VDD first, order 2 VPP first. Each tran opens a new plot, so the
* peaks are kept in variables.
set peak_1 = -1
set peak_2 = -1
foreach order 1 2
  if $order = 2
    alterparam vdd_at = 150n
    alterparam vpp_at = 10n
    reset
  end
  tran 0.5n 300n
  let order_peak = -1
  foreach node xmac.wl0 xmac.wl1 xmac.wl2 xmac.wl3 xmac.wl4 xmac.wl5 xmac.wl6 xmac.wl7 xmac.wl8 xmac.wl9 xmac.wl10 xmac.wl11 xmac.wl12 xmac.wl13 xmac.wl14 xmac.wl15 xmac.dwle xmac.dwlo
    let peak = -9
    let peak = vecmax(v($node))
    if peak < -1
      echo power_up: no waveform for $node
      quit 1
    end
    if peak > order_peak
      let order_peak = peak
    end
  end
  set peak_$order = "$&order_peak"
end
let vdd_first = $peak_1
let vpp_first = $peak_2
if vdd_first < -0.5 or vpp_first < -0.5
  echo power_up: an order did not run
  quit 1
end
let worst = vdd_first
if vpp_first > worst
  let worst = vpp_first
end
echo wl_powerup_vdd_first_v = $&vdd_first
echo wl_powerup_vpp_first_v = $&vpp_first
echo wl_powerup_max_v = $&worst
.endc
.end
