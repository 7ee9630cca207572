copper-band stages alone, each fed from the bias core, mu from 1 to 120 GHz
* A stage whose own 2-port has mu above 1 stays stable whatever passive
* network surrounds it, so no match or rail can make it oscillate.
.include circuits/copper_band.spice
.include circuits/match_in.spice
.include circuits/match_12.spice
.include circuits/match_23.spice
.include circuits/match_34.spice
.include circuits/match_out.spice
.include circuits/emitter_return.spice

* SUPPLY
VSUP vsup 0 {vdd}
RBOND vsup vbond 0.2
LBOND vbond vcc 1n

* WHOLE AMPLIFIER, FOR THE TRIM SEARCH
* Plain source and load, not sp ports, so the stages' sp keeps to eight ports.
VSRC src 0 dc 0 ac 1
RSRC src rfin 50
RLOAD rfout 0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band
.include benches/trim_search.inc

.include benches/stage_fixture.inc

* BIAS TEES
CB1 p1 b1 1n
CC1 p2 c1 1n
CB2 p3 b2 1n
CC2 p4 c2 1n
CB3 p5 b3 1n
CC3 p6 c3 1n
CB4 p7 b4 1n
CC4 p8 c4 1n

* STAGE PORTS
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 0 portnum 2 z0 50
VP3 p3 0 dc 0 ac 0 portnum 3 z0 50
VP4 p4 0 dc 0 ac 0 portnum 4 z0 50
VP5 p5 0 dc 0 ac 0 portnum 5 z0 50
VP6 p6 0 dc 0 ac 0 portnum 6 z0 50
VP7 p7 0 dc 0 ac 0 portnum 7 z0 50
VP8 p8 0 dc 0 ac 0 portnum 8 z0 50

.control
* REPLICA RATIO ON EVERY CODE
* Logged for the table of typical ratios; the figures are those of the code found.
foreach code 0 1 2 3 4 5 6 7
  let bits = $code
  let bit2 = floor(bits/4)
  let bit1 = floor((bits - 4*bit2)/2)
  let bit0 = bits - 4*bit2 - 2*bit1
  alter etrim0 gain=$&bit0
  alter etrim1 gain=$&bit1
  alter etrim2 gain=$&bit2
  op
  let r1 = i(lc1)/i(vib1)
  let r2 = i(lc2)/i(vib2)
  let r3 = i(lc3)/i(vib3)
  let r4 = i(lc4)/i(vib4)
  echo "ratio table: code $code $&r1 $&r2 $&r3 $&r4"
end
alter etrim0 gain=$trim_bit0
alter etrim1 gain=$trim_bit1
alter etrim2 gain=$trim_bit2
op
let ratio_s1 = i(lc1)/i(vib1)
let ratio_s2 = i(lc2)/i(vib2)
let ratio_s3 = i(lc3)/i(vib3)
let ratio_s4 = i(lc4)/i(vib4)
echo "ratio_s1 = $&ratio_s1"
echo "ratio_s2 = $&ratio_s2"
echo "ratio_s3 = $&ratio_s3"
echo "ratio_s4 = $&ratio_s4"

alter vsrc acmag=0
sp lin 239 1g 120g
set wr_vecnames
set wr_singlescale
wrdata stage_mu.txt S_1_1 S_1_2 S_2_1 S_2_2 S_3_3 S_3_4 S_4_3 S_4_4 S_5_5 S_5_6 S_6_5 S_6_6 S_7_7 S_7_8 S_8_7 S_8_8
.endc
.end
