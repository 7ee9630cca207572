* START-UP AT THE FOUND CODE AND AT BOTH ENDS OF THE TRIM
* The deck defines VSUP as a ramp from 0 V with dc {vdd}, the alias ramp
* for its transient, and the end of the record in ramp_end.
* Each code is judged against its own operating point.
.control
save vsup#branch vcc xdut.ib1 xdut.ib2 xdut.ib3 xdut.ib4 xdut.xbias.ns xdut.xbias.vn xdut.xbias.va xdut.xbias.vpc xdut.xbias.vd2 xdut.xbias.su search_temp
set found = $trim_code
set settle_worst = 0
set startup_vgs = -9
set failed = 0
foreach code $found 0 7
  let bits = $code
  let bit2 = floor(bits/4)
  let bit1 = floor((bits - 4*bit2)/2)
  let bit0 = bits - 4*bit2 - 2*bit1
  alter etrim0 gain=$&bit0
  alter etrim1 gain=$&bit1
  alter etrim2 gain=$&bit2

  op
  let rail_op_ma = -1000*vsup#branch
  let vcore = v(xdut.xbias.ns)
  if vcore < 0.02
    echo "startup: FAIL, the core does not conduct in the operating point at code $code (core resistor at $&vcore V)"
    set failed = 1
  end

  * Start-up device off at the ends of the trim
  if $code = 0 | $code = 7
    let vgs = v(xdut.xbias.su) - v(xdut.xbias.va)
    if vgs > $startup_vgs
      set startup_vgs = "$&vgs"
    end
  end

  * Headroom at the code found
  if $code = $found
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
    * The core branch needs the PMOS diode, two cascode levels at 4 kT/q each
    * and the drain of the wide device.
    let thermal_v = 8.617e-5*(v(search_temp) + 273.15)
    let core_branch_v = v(vcc) - v(xdut.xbias.vpc) + 8*thermal_v + v(xdut.xbias.vd2)
    echo "rail_op_ma = $&rail_op_ma"
    echo "vsd_min_v = $&vsd_min_v"
    echo "core_branch_v = $&core_branch_v"
  end
  set rail_op = "$&rail_op_ma"

  ramp
  let dev = abs(-1000*vsup#branch/$rail_op - 1)
  let dev_end = dev[length(dev) - 1]
  let t_end = time[length(time) - 1]
  if t_end < $ramp_end
    echo "startup: FAIL, the transient stopped at $&t_end s at code $code"
    set failed = 1
  else
    if dev_end > 0.05
      echo "startup: FAIL, the rail current at the end is off its operating point by $&dev_end at code $code"
      set failed = 1
    else
      let settle_s = -1
      meas tran settle_s when dev=0.05 cross=last
      if settle_s < 0
        echo "startup: FAIL, the rail current never crossed into its 5% band at code $code"
        set failed = 1
      else
        let settle_us = settle_s*1e6
        echo settle_code{$code}_us = $&settle_us
        if settle_us > $settle_worst
          set settle_worst = "$&settle_us"
        end
      end
    end
  end
end

if $failed = 0
  let settle_us = $settle_worst
  let startup_vgs_v = $startup_vgs
  echo "settle_us = $&settle_us"
  echo "startup_vgs_v = $&startup_vgs_v"
end
rusage time
.endc
