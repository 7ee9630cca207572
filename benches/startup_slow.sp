copper-band bias core start-up, 100 us supply ramp
.include circuits/copper_band.spice
.include circuits/match_in.spice
.include circuits/match_12.spice
.include circuits/match_23.spice
.include circuits/match_34.spice
.include circuits/match_out.spice
.include circuits/emitter_return.spice

* SUPPLY
VSUP vsup 0 dc {vdd} pwl(0 0 100u {vdd})
LBOND vsup vbond 1n
RBOND vbond vcc 0.2

* PORTS
* The bias core starts with its real loads: the replicas, the stage bases
* and the rail's own decoupling. VP1 and VP2 are 50 ohm in every analysis.
VSRC src 0 dc 0
VP1 rfin src dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band
.include benches/trim_search.inc

.control
alias ramp tran 10n 103u 0 50n
set ramp_end = 102.99e-6
.endc
.include benches/startup.inc
.end
