.subckt copper_band RFIN RFOUT VCC GND TRIM0 TRIM1 TRIM2

* BIAS
Xbias VCC GND ib1 ib2 ib3 ib4 TRIM0 TRIM1 TRIM2 bias_core

* SIGNAL CHAIN
Xmin RFIN b1 VCC GND match_in
Xs1 b1 c1 ib1 e1 GND stage1
Xr1 e1 GND emitter_return_s1
Xm12 c1 b2 VCC GND match_12
Xs2 b2 c2 ib2 e2 GND stage2
Xr2 e2 GND emitter_return_s2
Xm23 c2 b3 VCC GND match_23
Xs3 b3 c3 ib3 e3 GND stage3
Xr3 e3 GND emitter_return_s3
Xm34 c3 b4 VCC GND match_34
Xs4 b4 c4 ib4 e4 GND stage4
Xr4 e4 GND emitter_return_s4
Xmout c4 RFOUT VCC GND match_out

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
