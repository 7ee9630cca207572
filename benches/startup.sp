copper-band bias core start-up, 100 ns supply ramp
.include circuits/copper_band.spice
.include circuits/match_in.spice
.include circuits/match_12.spice
.include circuits/match_23.spice
.include circuits/match_34.spice
.include circuits/match_out.spice
.include circuits/emitter_return.spice

* SUPPLY
VSUP vsup 0 dc {vdd} pwl(0 0 100n {vdd})
LBOND vsup vbond 1n
RBOND vbond vcc 0.2

* The bias core starts with its real loads: the replicas, the stage bases
* and the rail's own decoupling.
* PORTS
* VP1 and VP2 are 50 ohm in every analysis, so the trim search's sp and
* this deck's own analysis see the same terminations.
VSRC src 0 dc 0
VP1 rfin src dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band
.include benches/trim_search.inc

.control
save vsup#branch vcc xdut.ib1 xdut.ib2 xdut.ib3 xdut.ib4 xdut.xbias.ns xdut.xbias.vn xdut.xbias.vpc

* OPERATING POINT
op
let rail_op_ma = -1000*vsup#branch
let vcore = v(xdut.xbias.ns)
let vsd_min_v = v(vcc) - v(xdut.ib1)
let vsd = v(vcc) - v(xdut.ib2)
if vsd < vsd_min_v
  let vsd_min_v = vsd
end
let vsd = v(vcc) - v(xdut.ib3)
if vsd < vsd_min_v
  let vsd_min_v = vsd
end
let vsd = v(vcc) - v(xdut.ib4)
if vsd < vsd_min_v
  let vsd_min_v = vsd
end
let core_branch_v = v(vcc) - v(xdut.xbias.vpc) + v(xdut.xbias.vn)

* The core resistor carries 60 to 100 mV when the core runs; leakage
* alone leaves it below a millivolt.
if vcore < 0.02
  echo "startup: FAIL, the core does not conduct in the operating point (core resistor at $&vcore V)"
else
  echo "rail_op_ma = $&rail_op_ma"
  echo "vsd_min_v = $&vsd_min_v"
  echo "core_branch_v = $&core_branch_v"
  set rail_op = "$&rail_op_ma"

* TRANSIENT FROM 0 V
  tran 1n 3u
  let dev = abs(-1000*vsup#branch/$rail_op - 1)
  let dev_end = dev[length(dev) - 1]
  let t_end_us = time[length(time) - 1]*1e6
  if dev_end > 0.05
    echo "startup: FAIL, the rail current at $&t_end_us us is off its operating point by $&dev_end (more than 0.05)"
  else
    let settle_s = -1
    meas tran settle_s when dev=0.05 cross=last
    if settle_s < 0
      echo "startup: FAIL, the rail current never crossed into its 5% band"
    else
      let settle_us = settle_s*1e6
      echo "settle_us = $&settle_us"
    end
  end
end
rusage time
.endc
.end
