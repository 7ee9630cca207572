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
* RUN ONE NANOSECOND AT A TIME
* The run stops at the first window that agrees with each of the two before
* it, within 0.8 of the post's tolerances, or at 6 ns. The post judges the
* record again. The loop's vectors live in the transient's plot, so they
* are set after the run has begun.
stop when time > 1n
tran 0.5p 6n 0 0.5p
let omega = 2*pi*60g
let k = 1
let amplitude_1 = 0
let amplitude_2 = 0
let peak_1 = 0
let peak_2 = 0
while k < 6
  let window_start = (k - 1)*1n
  let window_stop = k*1n
  let in_phase = v(rfout)*cos(omega*time)
  let quadrature = v(rfout)*sin(omega*time)
  meas tran projection_i integ in_phase from=$&window_start to=$&window_stop
  meas tran projection_q integ quadrature from=$&window_start to=$&window_stop
  meas tran peak max v(xdut.c4) from=$&window_start to=$&window_stop
  let amplitude = 2*sqrt(projection_i^2 + projection_q^2)/1n
  if k >= 3
    let step_db = abs(20*log10(amplitude/amplitude_1))
    let reach_db = abs(20*log10(amplitude/amplitude_2))
    let before_db = abs(20*log10(amplitude_1/amplitude_2))
    let spread_v = max(abs(peak - peak_1), max(abs(peak - peak_2), abs(peak_1 - peak_2)))
    if step_db <= 0.04 and reach_db <= 0.04 and before_db <= 0.04 and spread_v <= 0.004
      break
    end
  end
  let amplitude_2 = amplitude_1
  let amplitude_1 = amplitude
  let peak_2 = peak_1
  let peak_1 = peak
  let k = k + 1
  let next_stop = k*1n
  delete all
  if k < 6
    stop when time > $&next_stop
  end
  resume
end

set wr_vecnames
set wr_singlescale
wrdata tone.txt v(src) v(rfout) v(xdut.c4) vsup#branch
.endc
.end
