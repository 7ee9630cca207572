* Interstage match, second to third stage
.subckt match_23 IN OUT VCC GND

* COLLECTOR FEED
XFEED IN VCC line l=400p rdc=0.22          ; a choke at 60 GHz
XLB1 VCC NB1 line l=10.8p rdc=0.57         ; lead and plate of each bypass unit
XCB1 NB1 GND cap_cmim w=12.86u l=12.86u    ; 250 fF units, split below self-resonance
XLB2 VCC NB2 line l=10.8p rdc=0.57
XCB2 NB2 GND cap_cmim w=12.86u l=12.86u
XLB3 VCC NB3 line l=10.8p rdc=0.57
XCB3 NB3 GND cap_cmim w=12.86u l=12.86u
XLB4 VCC NB4 line l=10.8p rdc=0.57
XCB4 NB4 GND cap_cmim w=12.86u l=12.86u

* COUPLING
XC1 IN N1 cap_cmim w=14.09u l=14.09u       ; 300 fF, the largest that keeps the low-frequency gain down
XLS N1 OUT line l=46.8p rdc=0.618          ; 35.5 pH of series line plus 11.3 pH of XC1's lead
.ends match_23
