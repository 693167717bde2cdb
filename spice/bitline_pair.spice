* Folded bit-line pair: 16 cells, two reference cells, wire RC and coupling

* cw and rw are the wire capacitance to ground and the resistance of bl, cwb and rwb those
* of blb, cc the coupling to the neighbouring pair's line, ccp the coupling between bl and
* blb, and cd the storage-node-to-line coupling. The defaults are the middle pair of the
* drawn core3 as `signoff extract` gave it at tt, rounded, so that the block benches see the
* drawn lines. The read benches pass the values of the netlist that signoff hands them.
.subckt bitline_pair bl blb xl xr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo rsn rsnb VSS
+ cc=0.62f ccp=3.77f cd=0.153f cw=43.5f rw=450 cwb=43.2f rwb=450

* wire, four segments from the sense-amplifier end
rw_bl1 bl bl_1 {rw/4}
cw_bl1 bl_1 VSS {cw/4}
rw_bl2 bl_1 bl_2 {rw/4}
cw_bl2 bl_2 VSS {cw/4}
rw_bl3 bl_2 bl_3 {rw/4}
cw_bl3 bl_3 VSS {cw/4}
rw_bl4 bl_3 bl_4 {rw/4}
cw_bl4 bl_4 VSS {cw/4}
rw_blb1 blb blb_1 {rwb/4}
cw_blb1 blb_1 VSS {cwb/4}
rw_blb2 blb_1 blb_2 {rwb/4}
cw_blb2 blb_2 VSS {cwb/4}
rw_blb3 blb_2 blb_3 {rwb/4}
cw_blb3 blb_3 VSS {cwb/4}
rw_blb4 blb_3 blb_4 {rwb/4}
cw_blb4 blb_4 VSS {cwb/4}

* line to line, and bl to the left neighbour
cc_pair1 bl_1 blb_1 {ccp/4}
cc_pair2 bl_2 blb_2 {ccp/4}
cc_pair3 bl_3 blb_3 {ccp/4}
cc_pair4 bl_4 blb_4 {ccp/4}
cc_left1 bl_1 xl {cc/4}
cc_left2 bl_2 xl {cc/4}
cc_left3 bl_3 xl {cc/4}
cc_left4 bl_4 xl {cc/4}

* cells, two rows per segment on each line
xcell0 bl_1 wl0 sn0 VSS dram_cell
xcell1 blb_1 wl1 sn1 VSS dram_cell
xcell2 bl_1 wl2 sn2 VSS dram_cell
xcell3 blb_1 wl3 sn3 VSS dram_cell
xcell4 bl_2 wl4 sn4 VSS dram_cell
xcell5 blb_2 wl5 sn5 VSS dram_cell
xcell6 bl_2 wl6 sn6 VSS dram_cell
xcell7 blb_2 wl7 sn7 VSS dram_cell
xcell8 bl_3 wl8 sn8 VSS dram_cell
xcell9 blb_3 wl9 sn9 VSS dram_cell
xcell10 bl_3 wl10 sn10 VSS dram_cell
xcell11 blb_3 wl11 sn11 VSS dram_cell
xcell12 bl_4 wl12 sn12 VSS dram_cell
xcell13 blb_4 wl13 sn13 VSS dram_cell
xcell14 bl_4 wl14 sn14 VSS dram_cell
xcell15 blb_4 wl15 sn15 VSS dram_cell

* reference cells at the far end
xref_odd bl_4 dwlo rsn VSS dram_cell
xref_even blb_4 dwle rsnb VSS dram_cell

* storage node to neighbour line
cd0 sn0 xl {cd}
cd1 sn1 xr {cd}
cd2 sn2 xl {cd}
cd3 sn3 xr {cd}
cd4 sn4 xl {cd}
cd5 sn5 xr {cd}
cd6 sn6 xl {cd}
cd7 sn7 xr {cd}
cd8 sn8 xl {cd}
cd9 sn9 xr {cd}
cd10 sn10 xl {cd}
cd11 sn11 xr {cd}
cd12 sn12 xl {cd}
cd13 sn13 xr {cd}
cd14 sn14 xl {cd}
cd15 sn15 xr {cd}
cd_ref_odd rsn xl {cd}
cd_ref_even rsnb xr {cd}

.ends bitline_pair
