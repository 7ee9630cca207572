* Output match: output stage's 7.5 ohm load line to 50 ohm
.subckt match_out IN OUT VCC GND

* COLLECTOR FEED
* 49 pH resonates the output capacitance of the 40 emitters near 60 GHz.
XFEED IN VCC line l=49.2p rdc=0.045
XLB1 VCC NB1 line l=10.8p rdc=0.57         ; lead and plate of each bypass unit
XCB1 NB1 GND cap_cmim w=12.86u l=12.86u    ; 250 fF units, split below self-resonance
XLB2 VCC NB2 line l=10.8p rdc=0.57
XCB2 NB2 GND cap_cmim w=12.86u l=12.86u
XLB3 VCC NB3 line l=10.8p rdc=0.57
XCB3 NB3 GND cap_cmim w=12.86u l=12.86u
XLB4 VCC NB4 line l=10.8p rdc=0.57
XCB4 NB4 GND cap_cmim w=12.86u l=12.86u

* L SECTION
XLEAD IN N1 line l=9.3p rdc=0.56           ; lead and plate of XC1
XC1 N1 OUT cap_cmim w=9.31u l=9.31u        ; 131 fF series arm and DC block
XLSH OUT GND line l=50.2p rdc=0.045        ; shunt arm at the pad
.ends match_out
