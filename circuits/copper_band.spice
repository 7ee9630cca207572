.subckt copper_band RFIN RFOUT VCC GND TRIM0 TRIM1 TRIM2 rail_extra=0

* RAIL
* The pad sits beside the output stage, and the rail runs back along the
* chain on TopMetal2, 20 um wide over the ground mesh (0.2 pH and
* 0.5 mohm a micrometre), with a feed tap every stage pitch of 150 um.
* rail_extra adds inductance to every segment for the sensitivity run.
XRAIL4 VCC v4 line l={12p + rail_extra} rdc=0.03      ; 60 um to the output stage's tap
XRAIL3 v4 v3 line l={30p + rail_extra} rdc=0.08
XRAIL2 v3 v2 line l={30p + rail_extra} rdc=0.08
XRAIL1 v2 v1 line l={30p + rail_extra} rdc=0.08

* BIAS
Xbias VCC GND ib1 ib2 ib3 ib4 TRIM0 TRIM1 TRIM2 bias_core

* SIGNAL CHAIN
Xmin RFIN b1 VCC GND match_in
Xs1 b1 c1 ib1 e1 GND stage1
Xr1 e1 GND emitter_return_s1
Xm12 c1 b2 v1 GND match_12
Xs2 b2 c2 ib2 e2 GND stage2
Xr2 e2 GND emitter_return_s2
Xm23 c2 b3 v2 GND match_23
Xs3 b3 c3 ib3 e3 GND stage3
Xr3 e3 GND emitter_return_s3
Xm34 c3 b4 v3 GND match_34
Xs4 b4 c4 ib4 e4 GND stage4
Xr4 e4 GND emitter_return_s4
Xmout c4 RFOUT v4 GND match_out

* RAIL DAMPING
* 20 pF behind 7.1 ohm, near sqrt(L/C) of the 1 nH bond wire, so the rail
* tank settles in a few hundred picoseconds instead of ringing for tens of
* nanoseconds when the drive level steps.
XRD VCC nd GND rppd w=30u l=0.55u
XCD1 nd GND cap_cmim w=40.6u l=40.6u       ; 2.5 pF units
XCD2 nd GND cap_cmim w=40.6u l=40.6u
XCD3 nd GND cap_cmim w=40.6u l=40.6u
XCD4 nd GND cap_cmim w=40.6u l=40.6u
XCD5 nd GND cap_cmim w=40.6u l=40.6u
XCD6 nd GND cap_cmim w=40.6u l=40.6u
XCD7 nd GND cap_cmim w=40.6u l=40.6u
XCD8 nd GND cap_cmim w=40.6u l=40.6u
.ends copper_band
