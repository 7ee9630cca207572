.subckt match_12 IN OUT VCC GND

* COLLECTOR FEED
XFEED IN VCC line l=23.53p rdc=0.041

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

* RAIL DAMPING
* 5 ohm through 1 pF from the feed tap to the ground mesh damps a mode of
* the rail's line ladder between the taps: without the arms the chain's
* mu reads -0.84 at 29.5 GHz at fast on code 3. In the band the arm sits
* beside the RF short's 0.3 ohm and costs 0.01 dB of S21 at tt.
XRM VCC NM GND rppd w=40u l=0.5u           ; 5 ohm, 200 ohm um / w
XLM NM NMC line l=16.4p rdc=0.58           ; lead and plate of XCM with the kit's 2 um feed
XCM NMC GND cap_cmim w=25.8u l=25.8u       ; 1 pF

* COUPLING
* The coupling capacitor cuts the chain's gain below 40 GHz, where the
* stages share the rail. The three interstage feeds and couplings were set
* together on the extracted stages, so that the band's highest S21 stays
* within 3.4 dB of the trimmed edge at both cap corners: a 10% smaller cap
* corner moves the band up, a larger one moves it down, and the coupling
* plates carry half of that shift.
XC1 IN N1 cap_cmim w=16.70u l=16.70u       ; 421 fF
XLS N1 OUT line l=9.24p rdc=0.176          ; 0.6 pH of series line plus 8.64 pH of XC1's lead, fed across its width
.ends match_12
