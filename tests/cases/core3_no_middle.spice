* core3 whose middle pair lost its coupling parameters
.subckt core3 bl0 blb0 bl1 blb1 bl2 blb2 VHALF VSS
xpair1 bl1 blb1 blb0 bl2 VSS bitline_pair
.ends core3
