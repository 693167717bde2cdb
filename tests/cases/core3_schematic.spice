* core3 as a schematic gives it, cut down to what the parser reads
.subckt core3 bl0 blb0 bl1 blb1 bl2 blb2 VHALF VSS
xpair0 bl0 blb0 VHALF bl1 VSS bitline_pair cc=1.1f cd=0.25f
xpair1 bl1 blb1 blb0 bl2
+ VSS bitline_pair cc=1.4f cd=0.3f
xpair2 bl2 blb2 blb1 VHALF VSS bitline_pair cc=1.1f cd=0.25f
.ends core3
