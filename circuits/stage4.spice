.subckt stage4 IN OUT IB E GND

* OUTPUT DEVICES
* Four Nx=10 cells keep every device inside the model's Nx range and give
* 0.6 mA an emitter on the middle code, below the peak-fT density where the
* replica tracks.
XQ1 OUT B1 E GND npn13G2 Nx=10
XQ2 OUT B2 E GND npn13G2 Nx=10
XQ3 OUT B3 E GND npn13G2 Nx=10
XQ4 OUT B4 E GND npn13G2 Nx=10

* SERIES BASE RESISTORS
* 24 ohm a cell damps the stage from 15 to 45 GHz, and 0.3 pF across it
* bypasses most of it in the band. 0.5 pF left mu at 1.0 near 36 GHz at
* slow_cold.
XRS1 IN B1 GND rppd w=10u l=0.654u
XCS1 IN B1 cap_cmim w=14.09u l=14.09u
XRS2 IN B2 GND rppd w=10u l=0.654u
XCS2 IN B2 cap_cmim w=14.09u l=14.09u
XRS3 IN B3 GND rppd w=10u l=0.654u
XCS3 IN B3 cap_cmim w=14.09u l=14.09u
XRS4 IN B4 GND rppd w=10u l=0.654u
XCS4 IN B4 cap_cmim w=14.09u l=14.09u

* FEEDBACK
* 105 ohm from collector to base through 12 pF holds mu above 1 at 1 GHz
* at fast_hot with the highest current of the trim map, and costs about
* 0.3 dB of output power against the 7.5 ohm load. 76 ohm cost another 0.34
* dB of OP1dB at tt on the drawn stages.
XRF OUT F GND rppd w=2u l=0.541u
* The bottom plates sit on F, behind the resistor. In the band the plates
* tie F to IN, so their substrate capacitance still loads the input.
XCF1 IN F cap_cmim w=85u l=31.32u        ; 4 pF plates
XCF2 IN F cap_cmim w=85u l=31.32u
XCF3 IN F cap_cmim w=85u l=31.32u

* BALLAST
* 300 ohm feeds the bases stiffly in current, so the DC current rises by
* about a fifth up to P1dB rather than by a third, and a hotter cell takes
* less extra current than its replica.
XRB IB IN GND rsil w=1u l=9.647u b=3

* REPLICA
* Five Nx=1 units (K = 8) between the two cells of the lower row. Each
* ballast is 40 x 300 + 10 x 24 = 12240 ohm, so a replica unit drops what an
* emitter of the stage drops.
XQR1 IB BR1 E GND npn13G2 Nx=1
XRR1 IB BR1 GND rsil w=0.5u l=27.664u b=31
XQR2 IB BR2 E GND npn13G2 Nx=1
XRR2 IB BR2 GND rsil w=0.5u l=27.664u b=31
XQR3 IB BR3 E GND npn13G2 Nx=1
XRR3 IB BR3 GND rsil w=0.5u l=27.664u b=31
XQR4 IB BR4 E GND npn13G2 Nx=1
XRR4 IB BR4 GND rsil w=0.5u l=27.664u b=31
XQR5 IB BR5 E GND npn13G2 Nx=1
XRR5 IB BR5 GND rsil w=0.5u l=27.664u b=31

* REPLICA NODE BYPASS
* Four 0.5 pF units rather than one 2 pF plate keep the lead inductance
* of the bypass below resonance at 60 GHz. The bypass returns to the ground
* mesh, not to E, so whatever the bias core hangs on IB cannot bypass the
* emitter return.
XCB1 IB GND cap_cmim w=18.2u l=18.2u
XCB2 IB GND cap_cmim w=18.2u l=18.2u
XCB3 IB GND cap_cmim w=18.2u l=18.2u
XCB4 IB GND cap_cmim w=18.2u l=18.2u
.ends stage4
