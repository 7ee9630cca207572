copper-band stages alone between bias tees, mu from 1 to 120 GHz
* A stage whose own 2-port has mu above 1 stays stable whatever passive
* network surrounds it, so no match or rail can make it oscillate.

* SUPPLY
VSUP vsup 0 {vdd}
RBOND vsup vbond 0.2
LBOND vbond vcc 1n

* MIRROR CURRENTS
* The bias core's outputs at 27 C, rising as absolute temperature. The
* zero-volt sources measure them.
VIB1 vcc m1 0
BIB1 m1 ib1 I = 1.53m*(temper + 273.15)/300.15
VIB2 vcc m2 0
BIB2 m2 ib2 I = 2.155m*(temper + 273.15)/300.15
VIB3 vcc m3 0
BIB3 m3 ib3 I = 2.23m*(temper + 273.15)/300.15
VIB4 vcc m4 0
BIB4 m4 ib4 I = 2.69m*(temper + 273.15)/300.15

* STAGES
XS1 b1 c1 ib1 0 stage1
XS2 b2 c2 ib2 0 stage2
XS3 b3 c3 ib3 0 stage3
XS4 b4 c4 ib4 0 stage4

* BIAS TEES
LC1 vcc c1 1u
LC2 vcc c2 1u
LC3 vcc c3 1u
LC4 vcc c4 1u
CB1 p1 b1 1n
CC1 p2 c1 1n
CB2 p3 b2 1n
CC2 p4 c2 1n
CB3 p5 b3 1n
CC3 p6 c3 1n
CB4 p7 b4 1n
CC4 p8 c4 1n

* PORTS
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 0 portnum 2 z0 50
VP3 p3 0 dc 0 ac 0 portnum 3 z0 50
VP4 p4 0 dc 0 ac 0 portnum 4 z0 50
VP5 p5 0 dc 0 ac 0 portnum 5 z0 50
VP6 p6 0 dc 0 ac 0 portnum 6 z0 50
VP7 p7 0 dc 0 ac 0 portnum 7 z0 50
VP8 p8 0 dc 0 ac 0 portnum 8 z0 50

.control
op

* REPLICA RATIO
let ratio_s1 = i(lc1)/i(vib1)
let ratio_s2 = i(lc2)/i(vib2)
let ratio_s3 = i(lc3)/i(vib3)
let ratio_s4 = i(lc4)/i(vib4)
echo "ratio_s1 = $&ratio_s1"
echo "ratio_s2 = $&ratio_s2"
echo "ratio_s3 = $&ratio_s3"
echo "ratio_s4 = $&ratio_s4"

sp lin 239 1g 120g
set wr_vecnames
set wr_singlescale
wrdata stage_mu.txt S_1_1 S_1_2 S_2_1 S_2_2 S_3_3 S_3_4 S_4_3 S_4_4 S_5_5 S_5_6 S_6_5 S_6_6 S_7_7 S_7_8 S_8_7 S_8_8
.endc
.end
