* Three bit-line pairs with precharge, write drivers and sense amplifiers

.subckt core3 bl0 blb0 bl1 blb1 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 dwle dwlo pre wde din0 din1 din2 sae sae_b VHALF VDD VSS

* pairs
* The edge dummy lines are tied to VHALF, so pair 0 couples left and pair 2 right to VHALF.
* The middle pair's cc and cd are the estimates that the read benches take for every pair.
xpair0 bl0 blb0 VHALF bl1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo rsn0 rsnb0 VSS bitline_pair cc=1.5f cd=0.2f
xpair1 bl1 blb1 blb0 bl2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo rsn1 rsnb1 VSS bitline_pair cc=1.5f cd=0.2f
xpair2 bl2 blb2 blb1 VHALF wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwle dwlo rsn2 rsnb2 VSS bitline_pair cc=1.5f cd=0.2f

* blb2 to the right dummy line
cc_edge blb2 VHALF 1.5f

* precharge and write drivers
xpre0 bl0 blb0 rsn0 rsnb0 pre wde din0 VHALF VDD VSS precharge
xpre1 bl1 blb1 rsn1 rsnb1 pre wde din1 VHALF VDD VSS precharge
xpre2 bl2 blb2 rsn2 rsnb2 pre wde din2 VHALF VDD VSS precharge

* sense amplifiers
xsa0 bl0 blb0 sae sae_b VDD VSS sense_amp
xsa1 bl1 blb1 sae sae_b VDD VSS sense_amp
xsa2 bl2 blb2 sae sae_b VDD VSS sense_amp

.ends core3
