idle: macro supply current with en low, clock running and then stopped

.include spice/ormsense.spice
.options klu

* supplies, with a separate one for the input drivers and pin loads
vvdd VDD 0 {vdd}
vvpp VPP 0 {vpp}
vvhalf vhalf_source 0 {vdd/2}
rvhalf vhalf_source VHALF 1k
vbench VDDB 0 {vdd}
vvss VSS 0 0

* clock at 50 MHz through a kit buffer, stopped low after ten cycles
vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n 10)
xclk clk_source VSS VSS VDDB VDDB clk sky130_fd_sc_hd__buf_8

* en and we low, address, data and trim at 0, fast mode
ven en_source 0 0
vfast fast_source 0 {vdd}
xben en_source VSS VSS VDDB VDDB en sky130_fd_sc_hd__buf_2
xbwe en_source VSS VSS VDDB VDDB we sky130_fd_sc_hd__buf_2
xba3 en_source VSS VSS VDDB VDDB a3 sky130_fd_sc_hd__buf_2
xba2 en_source VSS VSS VDDB VDDB a2 sky130_fd_sc_hd__buf_2
xba1 en_source VSS VSS VDDB VDDB a1 sky130_fd_sc_hd__buf_2
xba0 en_source VSS VSS VDDB VDDB a0 sky130_fd_sc_hd__buf_2
xbd7 en_source VSS VSS VDDB VDDB d7 sky130_fd_sc_hd__buf_2
xbd6 en_source VSS VSS VDDB VDDB d6 sky130_fd_sc_hd__buf_2
xbd5 en_source VSS VSS VDDB VDDB d5 sky130_fd_sc_hd__buf_2
xbd4 en_source VSS VSS VDDB VDDB d4 sky130_fd_sc_hd__buf_2
xbd3 en_source VSS VSS VDDB VDDB d3 sky130_fd_sc_hd__buf_2
xbd2 en_source VSS VSS VDDB VDDB d2 sky130_fd_sc_hd__buf_2
xbd1 en_source VSS VSS VDDB VDDB d1 sky130_fd_sc_hd__buf_2
xbd0 en_source VSS VSS VDDB VDDB d0 sky130_fd_sc_hd__buf_2
xbt3 en_source VSS VSS VDDB VDDB t3 sky130_fd_sc_hd__buf_2
xbt2 en_source VSS VSS VDDB VDDB t2 sky130_fd_sc_hd__buf_2
xbt1 en_source VSS VSS VDDB VDDB t1 sky130_fd_sc_hd__buf_2
xbt0 en_source VSS VSS VDDB VDDB t0 sky130_fd_sc_hd__buf_2
xbfast fast_source VSS VSS VDDB VDDB fast sky130_fd_sc_hd__buf_2

* macro
xmac clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0 fast
+ q7 q6 q5 q4 q3 q2 q1 q0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ VDD VPP VHALF VSS ormsense

* q to the calibration logic's bridge, dout to a kit inverter and 10 fF
cq7 q7 0 5f
cq6 q6 0 5f
cq5 q5 0 5f
cq4 q4 0 5f
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f
xpin7 dout7 VSS VSS VDDB VDDB pin_load7 sky130_fd_sc_hd__inv_1
xpin6 dout6 VSS VSS VDDB VDDB pin_load6 sky130_fd_sc_hd__inv_1
xpin5 dout5 VSS VSS VDDB VDDB pin_load5 sky130_fd_sc_hd__inv_1
xpin4 dout4 VSS VSS VDDB VDDB pin_load4 sky130_fd_sc_hd__inv_1
xpin3 dout3 VSS VSS VDDB VDDB pin_load3 sky130_fd_sc_hd__inv_1
xpin2 dout2 VSS VSS VDDB VDDB pin_load2 sky130_fd_sc_hd__inv_1
xpin1 dout1 VSS VSS VDDB VDDB pin_load1 sky130_fd_sc_hd__inv_1
xpin0 dout0 VSS VSS VDDB VDDB pin_load0 sky130_fd_sc_hd__inv_1
cpin7 dout7 0 10f
cpin6 dout6 0 10f
cpin5 dout5 0 10f
cpin4 dout4 0 10f
cpin3 dout3 0 10f
cpin2 dout2 0 10f
cpin1 dout1 0 10f
cpin0 dout0 0 10f

* The output latches hold a 0, as after a read, so the figure does not rest on where the
* operating point leaves latches that nothing writes while en is low.
.ic v(xmac.xout0.qt)=0 v(xmac.xout0.qb)={vdd} v(xmac.xout1.qt)=0 v(xmac.xout1.qb)={vdd}
.ic v(xmac.xout2.qt)=0 v(xmac.xout2.qb)={vdd} v(xmac.xout3.qt)=0 v(xmac.xout3.qb)={vdd}
.ic v(xmac.xout4.qt)=0 v(xmac.xout4.qb)={vdd} v(xmac.xout5.qt)=0 v(xmac.xout5.qb)={vdd}
.ic v(xmac.xout6.qt)=0 v(xmac.xout6.qb)={vdd} v(xmac.xout7.qt)=0 v(xmac.xout7.qb)={vdd}

.control
set num_threads=1
save clk i(vvdd) i(vvpp) i(vvhalf)
tran 0.5n 300n
rusage totiter traniter tranpoints cputime

* Clocked current over the last five of ten cycles, stopped current over the last
* 40 ns, 80 ns after the final falling edge. Each rail's mean is taken on its own and
* the magnitudes are added, so a leak from VDD into VHALF is not cancelled.
foreach name vdd_clock vpp_clock half_clock vdd_stopped vpp_stopped half_stopped
  let $name = 1e6
end
meas tran vdd_clock avg i(vvdd) from=120n to=220n > /dev/null
meas tran vpp_clock avg i(vvpp) from=120n to=220n > /dev/null
meas tran half_clock avg i(vvhalf) from=120n to=220n > /dev/null
meas tran vdd_stopped avg i(vvdd) from=260n to=300n > /dev/null
meas tran vpp_stopped avg i(vvpp) from=260n to=300n > /dev/null
meas tran half_stopped avg i(vvhalf) from=260n to=300n > /dev/null
if vdd_clock > 1e5 or vpp_clock > 1e5 or half_clock > 1e5 or vdd_stopped > 1e5 or vpp_stopped > 1e5 or half_stopped > 1e5
  echo idle: a measure failed
  quit 1
end
let idle_clock_ua = (abs(vdd_clock) + abs(vpp_clock) + abs(half_clock))*1e6
let idle_stopped_ua = (abs(vdd_stopped) + abs(vpp_stopped) + abs(half_stopped))*1e6
let vdd_stopped_ua = -vdd_stopped*1e6
let vpp_stopped_ua = -vpp_stopped*1e6
let vhalf_stopped_ua = -half_stopped*1e6
echo idle_clock_ua = $&idle_clock_ua
echo idle_stopped_ua = $&idle_stopped_ua
echo vdd_stopped_ua = $&vdd_stopped_ua
echo vpp_stopped_ua = $&vpp_stopped_ua
echo vhalf_stopped_ua = $&vhalf_stopped_ua
.endc
.end
