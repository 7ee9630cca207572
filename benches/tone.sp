copper-band gain of a -30 dBm tone at 60 GHz, bias core live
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

* 20 mV of open-circuit amplitude behind 50 ohm is -30 dBm available.
* PORTS
* VP1 and VP2 are 50 ohm in every analysis, so the trim search's ac run
* and this deck's own analysis see the same terminations.
VSRC src 0 dc 0 sin(0 20m 60g)
VP1 rfin src dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band
.include benches/trim_search.inc

.control
save src rfout xdut.c4 vsup#branch
tran 0.5p 6n 0 0.5p
set wr_vecnames
set wr_singlescale
wrdata tone.txt v(src) v(rfout) v(xdut.c4) vsup#branch
.endc
.end
