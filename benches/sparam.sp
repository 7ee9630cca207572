copper-band S-parameters, 1 to 120 GHz
.include circuits/copper_band.spice
.include circuits/match_in.spice
.include circuits/match_12.spice
.include circuits/match_23.spice
.include circuits/match_34.spice
.include circuits/match_out.spice
.include circuits/emitter_return.spice

.param rail_extra=0

* SUPPLY
VSUP vsup 0 {vdd}
RBOND vsup vbond 0.2
LBOND vbond vcc 1n

* PORTS
* VP1 and VP2 are 50 ohm in every analysis, so the trim search's ac run
* and this deck's own analysis see the same terminations.
VSRC src 0 dc 0
VP1 rfin src dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band rail_extra={rail_extra}
.include benches/trim_search.inc

.control
op
let rail_ma = -1000*vsup#branch
echo "rail_ma = $&rail_ma"
sp lin 239 1g 120g
let Rbase = 50
wrs2p copper_band.s2p

* UNTRIMMED PART, ON THE MIDDLE CODE
alter etrim0 gain=1
alter etrim1 gain=1
alter etrim2 gain=0
sp lin 10 57g 66g
let Rbase = 50
wrs2p copper_band_middle.s2p

* RAIL SENSITIVITY, 10 PH MORE IN EVERY SEGMENT
alterparam rail_extra=10p
reset
alter etrim0 gain=$trim_bit0
alter etrim1 gain=$trim_bit1
alter etrim2 gain=$trim_bit2
sp lin 239 1g 120g
let Rbase = 50
wrs2p copper_band_rail.s2p
.endc
.end
