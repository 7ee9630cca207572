.subckt stage2 IN OUT IB E GND

* DEVICES
XQ1 OUT B1 E GND npn13G2 Nx=7           ; 0.29 mA an emitter on the middle code
XQ2 OUT B2 E GND npn13G2 Nx=7
XQ3 OUT B3 E GND npn13G2 Nx=7
XQ4 OUT B4 E GND npn13G2 Nx=7

* SERIES BASE RESISTORS
* 40 ohm a cell damps the stage from 20 to 50 GHz. The 0.2 pF across it
* takes most of that loss away again from 57 to 66 GHz. 0.35 pF gave 1 dB
* more gain but left mu at 0.98 near 40 GHz at slow_cold.
XRS1 IN B1 GND rppd w=5u l=0.5u
XCS1 IN B1 cap_cmim w=11.49u l=11.49u
XRS2 IN B2 GND rppd w=5u l=0.5u
XCS2 IN B2 cap_cmim w=11.49u l=11.49u
XRS3 IN B3 GND rppd w=5u l=0.5u
XCS3 IN B3 cap_cmim w=11.49u l=11.49u
XRS4 IN B4 GND rppd w=5u l=0.5u
XCS4 IN B4 cap_cmim w=11.49u l=11.49u

* FEEDBACK
* 96 ohm through 6 pF, lowered from 150 ohm with stage1's for the drawn
* stages. With 150 ohm, 6 pF held mu above 1 at 1 GHz up to the top trim
* code at fast_hot, where 4 pF left it at 0.97.
XRF OUT F GND rppd w=2.03u l=0.5u
* The bottom plates sit on F, behind the resistor. In the band the plates
* tie F to IN, so their substrate capacitance still loads the input.
XCF1 IN F cap_cmim w=66.2u l=30.18u        ; 3 pF plates
XCF2 IN F cap_cmim w=66.2u l=30.18u

* BALLAST
* 300 ohm feeds the bases stiffly in current, so the stage's DC current
* rises little with drive and a hotter cell takes less extra current.
XRB IB IN GND rsil w=1u l=9.647u b=3

* REPLICA
* Four Nx=1 units (K = 7) between the two cells of the lower row, each with
* 28 x 300 + 7 x 40 = 8680 ohm, so a replica unit drops what an emitter of
* the stage drops.
XQR1 IB BR1 E GND npn13G2 Nx=1
XRR1 IB BR1 GND rsil w=0.5u l=26.11u b=23
XQR2 IB BR2 E GND npn13G2 Nx=1
XRR2 IB BR2 GND rsil w=0.5u l=26.11u b=23
XQR3 IB BR3 E GND npn13G2 Nx=1
XRR3 IB BR3 GND rsil w=0.5u l=26.11u b=23
XQR4 IB BR4 E GND npn13G2 Nx=1
XRR4 IB BR4 GND rsil w=0.5u l=26.11u b=23

* REPLICA NODE BYPASS
* The bypass returns to the ground mesh, not to E, so whatever the bias
* core hangs on IB cannot bypass the emitter return.
XCB1 IB GND cap_cmim w=18.2u l=18.2u        ; 0.5 pF units, below self-resonance at 60 GHz
XCB2 IB GND cap_cmim w=18.2u l=18.2u
XCB3 IB GND cap_cmim w=18.2u l=18.2u
XCB4 IB GND cap_cmim w=18.2u l=18.2u
.ends stage2
