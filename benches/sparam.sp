copper-band S-parameters, 1 to 120 GHz
.include circuits/copper_band.spice
.include circuits/match_in.spice
.include circuits/match_12.spice
.include circuits/match_23.spice
.include circuits/match_34.spice
.include circuits/match_out.spice

* SUPPLY
VSUP vsup 0 {vdd}
RBOND vsup vbond 0.2
LBOND vbond vcc 1n

* PORTS
XDUT rfin rfout vcc 0 copper_band
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let rail_ma = -1000*vsup#branch
echo "rail_ma = $&rail_ma"
sp lin 239 1g 120g
let Rbase = 50
wrs2p copper_band.s2p
.endc
.end
