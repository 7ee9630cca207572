copper-band idle rail current after a supply ramp
.include circuits/copper_band.spice
.include circuits/match_in.spice
.include circuits/match_12.spice
.include circuits/match_23.spice
.include circuits/match_34.spice
.include circuits/match_out.spice
.include circuits/emitter_return.spice

* RAIL, RAMPED FROM 0 V THROUGH THE BOND WIRE
VSUP vsup 0 dc {vdd} pwl(0 0 100n {vdd})
LBOND vsup bond 1n
RBOND bond vcc 0.2

* PORTS
* VP1 and VP2 are 50 ohm in every analysis, so the trim search's ac run
* and this deck's own analysis see the same terminations.
VSRC src 0 dc 0
VP1 rfin src dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band
.include benches/trim_search.inc

.control
set num_threads=1
save v(vsup) i(vsup) i(l.xdut.xm12.xfeed.l1) i(l.xdut.xm23.xfeed.l1) i(l.xdut.xm34.xfeed.l1) i(l.xdut.xmout.xfeed.l1)
tran 1n 3u

* LAST TWO WINDOWS
meas tran rail_early avg i(vsup) from=2.6u to=2.8u
meas tran rail_late avg i(vsup) from=2.8u to=3u
meas tran supply_v avg v(vsup) from=2.8u to=3u
meas tran feed_s1 avg i(l.xdut.xm12.xfeed.l1) from=2.8u to=3u
meas tran feed_s2 avg i(l.xdut.xm23.xfeed.l1) from=2.8u to=3u
meas tran feed_s3 avg i(l.xdut.xm34.xfeed.l1) from=2.8u to=3u
meas tran feed_s4 avg i(l.xdut.xmout.xfeed.l1) from=2.8u to=3u

* The feed lines run from the collector to VCC, so a collector that draws current shows a negative branch current.
let i_s1_ma = -feed_s1*1e3
let i_s2_ma = -feed_s2*1e3
let i_s3_ma = -feed_s3*1e3
let i_s4_ma = -feed_s4*1e3
let i_rail_ma = -rail_late*1e3
let i_bias_ma = i_rail_ma - i_s1_ma - i_s2_ma - i_s3_ma - i_s4_ma
let power_mw = supply_v*i_rail_ma
let drift_ma = abs(rail_late - rail_early)*1e3
let reached = time[length(time) - 1]

* RUN COMPLETE AND SETTLED WITHIN 0.1 PERCENT
* A transient that aborts still reaches these lines, with every measure at 0, so the end time is checked first.
if reached < 2.999e-6
  echo Error: the transient stopped at $&reached s
else
  if drift_ma > 1e-3*i_rail_ma
    echo Error: the rail current still moves by $&drift_ma mA between the last two 200 ns windows
  else
    print power_mw i_s1_ma i_s2_ma i_s3_ma i_s4_ma i_bias_ma
  end
end
rusage time
.endc
