.subckt match_23 IN OUT VCC GND

* COLLECTOR FEED
XFEED IN VCC line l=400.0p rdc=0.220       ; a choke at 60 GHz
XLB1 VCC NB1 line l=10.8p rdc=0.57         ; lead and plate of each bypass unit
XCB1 NB1 GND cap_cmim w=12.86u l=12.86u    ; 250 fF units, split below self-resonance
XLB2 VCC NB2 line l=10.8p rdc=0.57
XCB2 NB2 GND cap_cmim w=12.86u l=12.86u
XLB3 VCC NB3 line l=10.8p rdc=0.57
XCB3 NB3 GND cap_cmim w=12.86u l=12.86u
XLB4 VCC NB4 line l=10.8p rdc=0.57
XCB4 NB4 GND cap_cmim w=12.86u l=12.86u

* LOCAL DAMPING
* 5 pF behind 25 ohm gives the feed a resistive rail below a few GHz, where
* an inductive collector load would turn the stage's input resistance
* negative. Four of them in parallel damp the bond wire with Q near 1.
XRD VCC ND GND rppd w=8u l=0.5u
XCD1 ND GND cap_cmim w=40.6u l=40.6u       ; 2.5 pF units
XCD2 ND GND cap_cmim w=40.6u l=40.6u

* COUPLING
XC1 IN N1 cap_cmim w=12.18u l=12.18u       ; 225 fF
XLS N1 OUT line l=40.2p rdc=0.604          ; 29.7 pH of series line plus 10.5 pH of XC1's lead
.ends match_23
