copper-band bias core alone, IB4 at trim code 3 into 0.85 V
* Every output sinks into a source at about a replica's base voltage, and
* the trim pins sit on the rails at code 3.
VSUP vcc 0 {vdd}
VIB1 ib1 0 0.85
VIB2 ib2 0 0.85
VIB3 ib3 0 0.85
VIB4 ib4 0 0.85
XDUT vcc 0 ib1 ib2 ib3 ib4 vcc vcc 0 bias_core

.control
set num_threads=1
op
let ib4_ma = 1000*i(vib4)
print ib4_ma
.endc
.end
