* Interstage match, third to output stage
.subckt match_34 IN OUT VCC GND

* COLLECTOR FEED
* 20 pH is the shortest feed that can be drawn, and the match wants the third
* stage's collector pulled hard towards the output stage's low input.
XFEED IN VCC line l=20p rdc=0.03
XLB1 VCC NB1 line l=10.8p rdc=0.57         ; lead and plate of each bypass unit
XCB1 NB1 GND cap_cmim w=12.86u l=12.86u    ; 250 fF units, split below self-resonance
XLB2 VCC NB2 line l=10.8p rdc=0.57
XCB2 NB2 GND cap_cmim w=12.86u l=12.86u
XLB3 VCC NB3 line l=10.8p rdc=0.57
XCB3 NB3 GND cap_cmim w=12.86u l=12.86u
XLB4 VCC NB4 line l=10.8p rdc=0.57
XCB4 NB4 GND cap_cmim w=12.86u l=12.86u

* COUPLING
XC1 IN N1 cap_cmim w=13.22u l=13.22u       ; 264 fF
XLS N1 OUT line l=16p rdc=0.592            ; 5 pH of series line plus 11 pH of XC1's lead
.ends match_34
