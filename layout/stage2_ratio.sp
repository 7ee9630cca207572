copper-band second stage alone, stage current over the current into IB
* IB takes the replica units' typical share of the mirror current, OUT sits
* at the rail, E and GND at ground, and IN is biased through the ballast.
VSUP vcc 0 {vdd}
IREF vcc ib 1.07m
VOUT vcc out 0
XDUT in out ib 0 0 stage2

.control
set num_threads=1
op
let ratio = i(vout)/1.07m
print ratio
.endc
.end
