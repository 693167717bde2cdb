* core3 as extraction gives it, cut down to the middle pair's loads
.subckt core3 bl0 blb0 bl1 blb1 bl2 blb2 VSS
* bl1: port, then two pieces in series and a parallel branch: 100 + (200 || 200) = 200 ohm
R1 bl1 bl1__a 100
R2 bl1__a bl1__b 200
R3 bl1__a bl1__b 200
* blb1: one chain of 50 + 70 ohm
R4 blb1 blb1__a 50
R5 blb1__a blb1__b 70
* a resistor of another net is not counted
R6 VSS VSS__x 1
C1 bl1__a blb0 0.6f
C2 bl1 blb0__c 0.2f
C3 bl1__b blb1__a 3f
C4 blb1 bl2 0.9f
C5 bl1 VSS 10f
C6 bl1__b VSS__x 5f
C7 blb1__a VSS 16f
* other nets count as ground, storage nodes do not
C8 bl1__b VDD 2f
C9 blb1 xsa1_tail_p__q 1f
C26 sn1_0 bl1__a 0.5f
C27 rsnb1 blb1 0.4f
C10 sn1_0 blb0 0.1f
C11 sn1_1 bl2__p 0.3f
C12 sn1_2 blb0 0.1f
C13 sn1_3 bl2__p 0.3f
C14 sn1_4 blb0 0.1f
C15 sn1_5 bl2__p 0.3f
C16 sn1_6 blb0 0.1f
C17 sn1_7 bl2__p 0.3f
C18 sn1_8 blb0 0.1f
C19 sn1_9 bl2__p 0.3f
C20 sn1_10 blb0 0.1f
C21 sn1_11 bl2__p 0.3f
C22 sn1_12 blb0 0.1f
C23 sn1_13 bl2__p 0.3f
C24 sn1_14 blb0 0.1f
C25 sn1_15 bl2__p 0.3f
.ends core3
