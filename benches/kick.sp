copper-band ringing after current kicks into the rail and the collectors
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

* PORTS
* VP1 and VP2 are 50 ohm in every analysis, so the trim search's ac run
* and this deck's own analysis see the same terminations.
VSRC src 0 dc 0
VP1 rfin src dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band
.include benches/trim_search.inc

* KICKS
* 1 mA for 50 ps into each node in turn, 2.1 ns apart. Internal nodes are
* reached by their flattened names.
IK0 0 vcc pulse(0 1m 0.2n 10p 10p 50p 1)
IK1 0 xdut.c1 pulse(0 1m 2.3n 10p 10p 50p 1)
IK2 0 xdut.c2 pulse(0 1m 4.4n 10p 10p 50p 1)
IK3 0 xdut.c3 pulse(0 1m 6.5n 10p 10p 50p 1)
IK4 0 xdut.c4 pulse(0 1m 8.6n 10p 10p 50p 1)

.control
option method=gear
save vcc xdut.c1 xdut.c2 xdut.c3 xdut.c4
tran 0.5p 10.7n 0 0.5p

* EARLY AND LATE SWING
* A kick's early swing is taken on its own node from 0 to 1 ns after it.
* Its late swing, from 1 to 2 ns after it, is the larger of its own node's
* and the rail's, so ringing carried over the rail is seen too.
meas tran early0 pp v(vcc) from=0.2n to=1.2n
meas tran late0 pp v(vcc) from=1.2n to=2.2n
meas tran early1 pp v(xdut.c1) from=2.3n to=3.3n
meas tran late1 pp v(xdut.c1) from=3.3n to=4.3n
meas tran rail1 pp v(vcc) from=3.3n to=4.3n
if rail1 > late1
  let late1 = rail1
end
meas tran early2 pp v(xdut.c2) from=4.4n to=5.4n
meas tran late2 pp v(xdut.c2) from=5.4n to=6.4n
meas tran rail2 pp v(vcc) from=5.4n to=6.4n
if rail2 > late2
  let late2 = rail2
end
meas tran early3 pp v(xdut.c3) from=6.5n to=7.5n
meas tran late3 pp v(xdut.c3) from=7.5n to=8.5n
meas tran rail3 pp v(vcc) from=7.5n to=8.5n
if rail3 > late3
  let late3 = rail3
end
meas tran early4 pp v(xdut.c4) from=8.6n to=9.6n
meas tran late4 pp v(xdut.c4) from=9.6n to=10.6n
meas tran rail4 pp v(vcc) from=9.6n to=10.6n
if rail4 > late4
  let late4 = rail4
end

* WORST KICK
let decay_max = late0/early0
if late1/early1 > decay_max
  let decay_max = late1/early1
end
if late2/early2 > decay_max
  let decay_max = late2/early2
end
if late3/early3 > decay_max
  let decay_max = late3/early3
end
if late4/early4 > decay_max
  let decay_max = late4/early4
end
echo "decay_max = $&decay_max"
.endc
.end
