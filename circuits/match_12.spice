.subckt match_12 IN OUT VCC GND

* COLLECTOR FEED
XFEED IN VCC line l=29.2p rdc=0.040

* RF SHORT
* Five 0.5 pF plates resonate with their own leads near 62 GHz, so the
* feed's cold end sits below 0.3 ohm from 57 to 66 GHz at every cap
* corner without help from the rail. Each lead is the cap_rfcmim lead of an
* 18 um plate fed across its width. The plates share one via stack down to
* the ground mesh.
XLB1 VCC NB1 line l=9.05p rdc=0.14
XCB1 NB1 NG cap_cmim w=18u l=18u
XLB2 VCC NB2 line l=9.05p rdc=0.14
XCB2 NB2 NG cap_cmim w=18u l=18u
XLB3 VCC NB3 line l=9.05p rdc=0.14
XCB3 NB3 NG cap_cmim w=18u l=18u
XLB4 VCC NB4 line l=9.05p rdc=0.14
XCB4 NB4 NG cap_cmim w=18u l=18u
XLB5 VCC NB5 line l=9.05p rdc=0.14
XCB5 NB5 NG cap_cmim w=18u l=18u
XVIA NG GND line l=1.0p rdc=0.02

* LOCAL DAMPING
* 5 pF behind 25 ohm gives the feed a resistive rail below a few GHz, where
* an inductive collector load would turn the stage's input resistance
* negative. Four of them in parallel damp the bond wire with Q near 1.
XRD VCC ND GND rppd w=8u l=0.5u
XCD1 ND GND cap_cmim w=40.6u l=40.6u       ; 2.5 pF units
XCD2 ND GND cap_cmim w=40.6u l=40.6u

* COUPLING
* A small coupling capacitor cuts the chain's gain below 40 GHz, where the
* stages share the rail.
XC1 IN N1 cap_cmim w=14.66u l=14.66u       ; 325 fF
XLS N1 OUT line l=11.9p rdc=0.592          ; 0.3 pH of series line plus 11.6 pH of XC1's lead
.ends match_12
