.subckt match_out IN OUT VCC GND

* COLLECTOR FEED
* 57 pH resonates the output capacitance of the 40 emitters and the
* feedback network in the band. The L section below sets
* the load line, about 8 ohm at the devices from 57 to 66 GHz.
XFEED IN VF line l=57.0p rdc=0.048

* RF SHORT
* Five 0.5 pF plates resonate with their own leads near 62 GHz, so the
* feed's cold end sits below 0.3 ohm from 57 to 66 GHz at every cap
* corner without help from the rail. Each lead is the cap_rfcmim lead of an
* 18 um plate fed across its width. The plates share one via stack down to
* the ground mesh.
XLB1 VF NB1 line l=9.05p rdc=0.14
XCB1 NB1 NG cap_cmim w=18u l=18u
XLB2 VF NB2 line l=9.05p rdc=0.14
XCB2 NB2 NG cap_cmim w=18u l=18u
XLB3 VF NB3 line l=9.05p rdc=0.14
XCB3 NB3 NG cap_cmim w=18u l=18u
XLB4 VF NB4 line l=9.05p rdc=0.14
XCB4 NB4 NG cap_cmim w=18u l=18u
XLB5 VF NB5 line l=9.05p rdc=0.14
XCB5 NB5 NG cap_cmim w=18u l=18u
XVIA NG GND line l=1.0p rdc=0.02

* LOCAL DAMPING
* 5 pF behind 25 ohm gives the feed a resistive rail below a few GHz, where
* an inductive collector load would turn the stage's input resistance
* negative. Four of them in parallel damp the bond wire with Q near 1.
XRD VF ND GND rppd w=8u l=0.5u
XCD1 ND GND cap_cmim w=40.6u l=40.6u       ; 2.5 pF units
XCD2 ND GND cap_cmim w=40.6u l=40.6u

* FEED RESISTOR
* 2.5 ohm drops 60 to 100 mV of the output stage's collector voltage, most at
* fast_hot where the stage draws most and its current grows most with drive.
* The lower Vce brings compression in there and holds the peak Vce near 1.5 V.
* It sits behind the RF short and carries no signal.
XRFEED VF VCC GND rsil w=40u l=13u b=0         ; 1 mA/um at 40 mA

* RAIL DAMPING
* 5 ohm through 1 pF from the feed tap to the ground mesh damps a mode of
* the rail's line ladder between the taps: without the arms the chain's
* mu reads -0.84 at 29.5 GHz at fast on code 3. In the band the arm sits
* beside the RF short's 0.3 ohm and costs 0.01 dB of S21 at tt.
XRM VCC NM GND rppd w=40u l=0.5u           ; 5 ohm, 200 ohm um / w
XLM NM NMC line l=16.4p rdc=0.58           ; lead and plate of XCM with the kit's 2 um feed
XCM NMC GND cap_cmim w=25.8u l=25.8u       ; 1 pF

* L SECTION
XLEAD IN N1 line l=9.2p rdc=0.21           ; 2.6 pH of series line plus 6.6 pH of XC1's lead, fed across its width
XC1 N1 OUT cap_cmim w=9.11u l=9.11u        ; 126 fF series arm and DC block
XLSH OUT GND line l=49.3p rdc=0.045        ; shunt arm at the pad
.ends match_out
