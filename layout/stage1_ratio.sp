copper-band first stage alone, stage current over the current into IB
* IB takes the replica units' typical share of the mirror current, OUT sits
* at the rail, E and GND at ground, and IN is biased through the ballast.
VSUP vcc 0 {vdd}
IREF vcc ib 0.77m
VOUT vcc out 0
XDUT in out ib 0 0 stage1

.control
set num_threads=1
op
let ratio = i(vout)/0.77m
print ratio
.endc
.end
