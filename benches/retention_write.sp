retention_write: the cell levels that a write and then a read's restore leave

* The retention deck ages the levels this deck prints. Each cell is written through the
* write driver and then read, and the latch restores it through the isolation devices
* before the word line closes, as every read and refresh of the macro does.
.include spice/dram_cell.spice
.include spice/precharge.spice
.include spice/sense_amp.spice

.param cbl=35f

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalfsrc halfsrc 0 {vdd/2}
rhalf halfsrc vhalf 1k

* stored 1 on bl1, stored 0 on bl0, each line with its wiring
xone bl1 wl sn1 vss dram_cell
xzero bl0 wl sn0 vss dram_cell
cbl1 bl1 0 {cbl}
cblb1 blb1 0 {cbl}
cbl0 bl0 0 {cbl}
cblb0 blb0 0 {cbl}
xpre1 bl1 blb1 rsn1 rsnb1 pre wde din1 vhalf vdd vss precharge
xpre0 bl0 blb0 rsn0 rsnb0 pre wde din0 vhalf vdd vss precharge
* reference storage nodes, their cells closed
xref1 blb1 vss rsnb1 vss dram_cell
xrefb1 bl1 vss rsn1 vss dram_cell
xref0 blb0 vss rsnb0 vss dram_cell
xrefb0 bl0 vss rsn0 vss dram_cell
xsa1 bl1 blb1 sl1 slb1 iso sae_f sae_b_f pend vdd vss sense_amp
xsa0 bl0 blb0 sl0 slb0 iso sae_f sae_b_f pend vdd vss sense_amp
* the control's pull-up of pend
rpend pend vdd 20k

* word line through the driver's output resistance
* Cycle 0 (0 to 20 ns) writes, cycle 1 (20 to 40 ns) reads and restores.
vwl wlsrc 0 pwl(0 0 2.3n 0 2.6n {vpp} 12n {vpp} 12.3n 0 22.3n 0 22.6n {vpp} 30n {vpp} 30.3n 0)
rwl wlsrc wl 200

* control through kit buffers
* In the write iso stays high and sae fires on the lines. In the read iso falls at the
* sense point and rises once the latch has resolved, and sae is held until the word line
* has closed.
vpre pre_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 13n 0 13.1n {vdd} 22n {vdd} 22.1n 0 31n 0 31.1n {vdd})
vwde wde_src 0 pwl(0 0 2.1n 0 2.2n {vdd} 12.5n {vdd} 12.6n 0)
vsae sae_src 0 pwl(0 0 4n 0 4.1n {vdd} 12.8n {vdd} 12.9n 0 24.3n 0 24.4n {vdd} 30.8n {vdd} 30.9n 0)
vsaeb saeb_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 12.8n 0 12.9n {vdd} 24.3n {vdd} 24.4n 0 30.8n 0 30.9n {vdd})
vdin1 din1_src 0 {vdd}
vdin0 din0_src 0 0
xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
xbwde wde_src vss vss vdd vdd wde sky130_fd_sc_hd__buf_4
xbsae sae_src vss vss vdd vdd sae_f sky130_fd_sc_hd__buf_4
xbsaeb saeb_src vss vss vdd vdd sae_b_f sky130_fd_sc_hd__buf_4
xbdin1 din1_src vss vss vdd vdd din1 sky130_fd_sc_hd__buf_4
xbdin0 din0_src vss vss vdd vdd din0 sky130_fd_sc_hd__buf_4
viso iso_src 0 pwl(0 {vpp} 24.1n {vpp} 24.2n 0 25.2n 0 25.3n {vpp})
riso iso_src iso 500

.control
set num_threads=1
save v(sn1) v(sn0) v(bl1) v(blb1) v(sl1) v(slb1) v(wl) v(vdd)
tran 10p 40n
let written_high = -1
let written_low = 9
let restored_high = -1
let restored_low = 9
let decided = -9
let supply = -1
meas tran supply find v(vdd) at=1n
meas tran written_high find v(sn1) at=18n
meas tran written_low find v(sn0) at=18n
meas tran restored_high find v(sn1) at=38n
meas tran restored_low find v(sn0) at=38n
meas tran decided find v(sl1) at=26n
if supply lt 0 or written_high lt 0 or written_low gt 5 or restored_high lt 0 or restored_low gt 5 or decided lt -1
  echo "error: a stored level could not be read"
  quit 1
end
if decided lt supply/2
  echo "error: the read decided the stored 1 wrong"
  quit 1
end
echo "written_high_v = $&written_high"
echo "written_low_v = $&written_low"
echo "restored_high_v = $&restored_high"
echo "restored_low_v = $&restored_low"
.endc

.end
