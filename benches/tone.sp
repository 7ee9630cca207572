copper-band gain of a -30 dBm tone at 60 GHz, bias core live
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

* SOURCE AND LOAD
* 20 mV of open-circuit amplitude behind 50 ohm is -30 dBm available.
VSRC src 0 dc 0 sin(0 20m 60g)
RSRC src rfin 50
XDUT rfin rfout vcc 0 copper_band
RLOAD rfout 0 50

.control
option method=gear
save src rfout xdut.c4 vsup#branch
tran 0.25p 4n 0 0.25p
set wr_vecnames
set wr_singlescale
wrdata tone.txt v(src) v(rfout) v(xdut.c4) vsup#branch
.endc
.end
