* Three bit-line pairs with their cells, reference cells, precharge and isolated latches

.subckt core3 bl0 blb0 bl1 blb1 bl2 blb2 sl0 slb0 sl1 slb1 sl2 slb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6
+ wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwle dwlo pre wde din0 din1 din2 iso sae sae_b pend
+ VHALF VDD VSS

* Devices only, because this is the drawn block. Its wire loads, Cc and Cd come from
* extraction, and the edge dummy lines are wires on VHALF.

* pair 0: even rows on bl0, odd rows on blb0
xc0_0 bl0 wl0 sn0_0 VSS dram_cell
xc0_1 blb0 wl1 sn0_1 VSS dram_cell
xc0_2 bl0 wl2 sn0_2 VSS dram_cell
xc0_3 blb0 wl3 sn0_3 VSS dram_cell
xc0_4 bl0 wl4 sn0_4 VSS dram_cell
xc0_5 blb0 wl5 sn0_5 VSS dram_cell
xc0_6 bl0 wl6 sn0_6 VSS dram_cell
xc0_7 blb0 wl7 sn0_7 VSS dram_cell
xc0_8 bl0 wl8 sn0_8 VSS dram_cell
xc0_9 blb0 wl9 sn0_9 VSS dram_cell
xc0_10 bl0 wl10 sn0_10 VSS dram_cell
xc0_11 blb0 wl11 sn0_11 VSS dram_cell
xc0_12 bl0 wl12 sn0_12 VSS dram_cell
xc0_13 blb0 wl13 sn0_13 VSS dram_cell
xc0_14 bl0 wl14 sn0_14 VSS dram_cell
xc0_15 blb0 wl15 sn0_15 VSS dram_cell
xref_bl0 bl0 dwlo rsn0 VSS dram_cell
xref_blb0 blb0 dwle rsnb0 VSS dram_cell
xpre0 bl0 blb0 rsn0 rsnb0 pre wde din0 VHALF VDD VSS precharge
xsa0 bl0 blb0 sl0 slb0 iso sae sae_b pend VDD VSS sense_amp

* pair 1: even rows on bl1, odd rows on blb1
xc1_0 bl1 wl0 sn1_0 VSS dram_cell
xc1_1 blb1 wl1 sn1_1 VSS dram_cell
xc1_2 bl1 wl2 sn1_2 VSS dram_cell
xc1_3 blb1 wl3 sn1_3 VSS dram_cell
xc1_4 bl1 wl4 sn1_4 VSS dram_cell
xc1_5 blb1 wl5 sn1_5 VSS dram_cell
xc1_6 bl1 wl6 sn1_6 VSS dram_cell
xc1_7 blb1 wl7 sn1_7 VSS dram_cell
xc1_8 bl1 wl8 sn1_8 VSS dram_cell
xc1_9 blb1 wl9 sn1_9 VSS dram_cell
xc1_10 bl1 wl10 sn1_10 VSS dram_cell
xc1_11 blb1 wl11 sn1_11 VSS dram_cell
xc1_12 bl1 wl12 sn1_12 VSS dram_cell
xc1_13 blb1 wl13 sn1_13 VSS dram_cell
xc1_14 bl1 wl14 sn1_14 VSS dram_cell
xc1_15 blb1 wl15 sn1_15 VSS dram_cell
xref_bl1 bl1 dwlo rsn1 VSS dram_cell
xref_blb1 blb1 dwle rsnb1 VSS dram_cell
xpre1 bl1 blb1 rsn1 rsnb1 pre wde din1 VHALF VDD VSS precharge
xsa1 bl1 blb1 sl1 slb1 iso sae sae_b pend VDD VSS sense_amp

* pair 2: even rows on bl2, odd rows on blb2
xc2_0 bl2 wl0 sn2_0 VSS dram_cell
xc2_1 blb2 wl1 sn2_1 VSS dram_cell
xc2_2 bl2 wl2 sn2_2 VSS dram_cell
xc2_3 blb2 wl3 sn2_3 VSS dram_cell
xc2_4 bl2 wl4 sn2_4 VSS dram_cell
xc2_5 blb2 wl5 sn2_5 VSS dram_cell
xc2_6 bl2 wl6 sn2_6 VSS dram_cell
xc2_7 blb2 wl7 sn2_7 VSS dram_cell
xc2_8 bl2 wl8 sn2_8 VSS dram_cell
xc2_9 blb2 wl9 sn2_9 VSS dram_cell
xc2_10 bl2 wl10 sn2_10 VSS dram_cell
xc2_11 blb2 wl11 sn2_11 VSS dram_cell
xc2_12 bl2 wl12 sn2_12 VSS dram_cell
xc2_13 blb2 wl13 sn2_13 VSS dram_cell
xc2_14 bl2 wl14 sn2_14 VSS dram_cell
xc2_15 blb2 wl15 sn2_15 VSS dram_cell
xref_bl2 bl2 dwlo rsn2 VSS dram_cell
xref_blb2 blb2 dwle rsnb2 VSS dram_cell
xpre2 bl2 blb2 rsn2 rsnb2 pre wde din2 VHALF VDD VSS precharge
xsa2 bl2 blb2 sl2 slb2 iso sae sae_b pend VDD VSS sense_amp

.ends core3
