copper-band bias core start-up, 100 us supply ramp
.include /tmp/copper_band_standin.spice

* SUPPLY
VSUP vsup 0 dc {vdd} pwl(0 0 100u {vdd})
LBOND vsup vbond 1n
RBOND vbond VCC 0.2

* BIAS CORE AND REPLICA LOADS
XBIAS VCC 0 IB1 IB2 IB3 IB4 bias_core
XLOAD1 IB1 0 standin4
XLOAD2 IB2 0 standin4
XLOAD3 IB3 0 standin4
XLOAD4 IB4 0 standin5

.control
save vsup#branch vcc ib1 ib2 ib3 ib4 xbias.ns xbias.vn xbias.vpc

* OPERATING POINT
op
let rail_op_ma = -1000*vsup#branch
let vcore = v(xbias.ns)
let vsd_min_v = v(vcc) - v(ib1)
let vsd = v(vcc) - v(ib2)
if vsd < vsd_min_v
  let vsd_min_v = vsd
end
let vsd = v(vcc) - v(ib3)
if vsd < vsd_min_v
  let vsd_min_v = vsd
end
let vsd = v(vcc) - v(ib4)
if vsd < vsd_min_v
  let vsd_min_v = vsd
end
let core_branch_v = v(vcc) - v(xbias.vpc) + v(xbias.vn)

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
  tran 10n 103u 0 50n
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
