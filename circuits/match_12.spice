* Interstage match, first to second stage
.subckt match_12 IN OUT VCC GND

* COLLECTOR FEED
XFEED IN VCC line l=172.3p rdc=0.106
XLB1 VCC NB1 line l=10.8p rdc=0.57         ; lead and plate of each bypass unit
XCB1 NB1 GND cap_cmim w=12.86u l=12.86u    ; 250 fF units, split below self-resonance
XLB2 VCC NB2 line l=10.8p rdc=0.57
XCB2 NB2 GND cap_cmim w=12.86u l=12.86u
XLB3 VCC NB3 line l=10.8p rdc=0.57
XCB3 NB3 GND cap_cmim w=12.86u l=12.86u
XLB4 VCC NB4 line l=10.8p rdc=0.57
XCB4 NB4 GND cap_cmim w=12.86u l=12.86u

* SERIES RESONATOR
* A small coupling capacitor tuned out by the series line passes 60 GHz and
* cuts the chain's gain below 40 GHz, where the stages share the rail.
XC1 IN N1 cap_cmim w=5.47u l=5.47u         ; 46 fF
XLS N1 OUT line l=134.5p rdc=0.633         ; 126.9 pH of series line plus 7.6 pH of XC1's lead
.ends match_12
