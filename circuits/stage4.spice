.subckt stage4 IN OUT IB E GND

* OUTPUT DEVICES
* Four Nx=10 cells keep every device inside the model's Nx range and give
* 0.57 mA an emitter, below the peak-fT density where the replica tracks.
XQ1 OUT B1 E GND npn13G2 Nx=10
XQ2 OUT B2 E GND npn13G2 Nx=10
XQ3 OUT B3 E GND npn13G2 Nx=10
XQ4 OUT B4 E GND npn13G2 Nx=10

* SERIES BASE RESISTORS
* 12 ohm a cell (3 ohm in all) lifts mu above 1 from 20 to 40 GHz.
XRS1 IN B1 GND rppd w=16.7u l=0.5u
XRS2 IN B2 GND rppd w=16.7u l=0.5u
XRS3 IN B3 GND rppd w=16.7u l=0.5u
XRS4 IN B4 GND rppd w=16.7u l=0.5u

* FEEDBACK
* 105 ohm from collector to base holds mu above 1 from 1 to 120 GHz and costs
* about 0.3 dB of output power against the 7.5 ohm load.
XRF OUT F GND rppd w=2u l=0.54u
XCF F IN cap_cmim w=51.6u l=51.6u         ; 4 pF, so the feedback still acts at 1 GHz

* BALLAST
* 30 ohm drops 1.3 mV of base current at 27 C, well inside the 10 mV budget.
XRB IB IN GND rsil w=1u l=3.06u

* REPLICA
* Five Nx=1 units (K = 8), placed between the output cells. Each ballast is
* 40 x 30 + 10 x 12 = 1320 ohm, so a replica unit drops what an emitter of
* the stage drops.
XQR1 IB BR1 E GND npn13G2 Nx=1
XRR1 IB BR1 GND rsil w=0.5u l=9.01u b=9
XQR2 IB BR2 E GND npn13G2 Nx=1
XRR2 IB BR2 GND rsil w=0.5u l=9.01u b=9
XQR3 IB BR3 E GND npn13G2 Nx=1
XRR3 IB BR3 GND rsil w=0.5u l=9.01u b=9
XQR4 IB BR4 E GND npn13G2 Nx=1
XRR4 IB BR4 GND rsil w=0.5u l=9.01u b=9
XQR5 IB BR5 E GND npn13G2 Nx=1
XRR5 IB BR5 GND rsil w=0.5u l=9.01u b=9

* REPLICA NODE BYPASS
* Four 0.5 pF units rather than one 2 pF plate keep the lead inductance
* of the bypass below resonance at 60 GHz.
XCB1 IB E cap_cmim w=18.2u l=18.2u
XCB2 IB E cap_cmim w=18.2u l=18.2u
XCB3 IB E cap_cmim w=18.2u l=18.2u
XCB4 IB E cap_cmim w=18.2u l=18.2u

* WIRE LOADS
Cwire_in IN GND 8f
Cwire_out OUT GND 10f
Cwire_ib IB GND 3f
.ends stage4
