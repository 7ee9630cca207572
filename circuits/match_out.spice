.subckt match_out IN OUT VCC GND

* COLLECTOR FEED
* 36 pH resonates the output capacitance of the 40 emitters and the
* feedback network near 60 GHz.
XFEED IN VCC line l=36.4p rdc=0.038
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

* L SECTION
XLEAD IN N1 line l=9.2p rdc=0.56           ; lead and plate of XC1
XC1 N1 OUT cap_cmim w=9.11u l=9.11u        ; 126 fF series arm and DC block
XLSH OUT GND line l=49.3p rdc=0.045        ; shunt arm at the pad
.ends match_out
