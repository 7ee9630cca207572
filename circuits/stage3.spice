.subckt stage3 IN OUT IB E GND

* DEVICES
* Four Nx=8 cells at 0.59 mA an emitter. Backward staging puts the driver's
* output P1dB 3 dB above the output stage's input P1dB.
XQ1 OUT B1 E GND npn13G2 Nx=8
XQ2 OUT B2 E GND npn13G2 Nx=8
XQ3 OUT B3 E GND npn13G2 Nx=8
XQ4 OUT B4 E GND npn13G2 Nx=8

* SERIES BASE RESISTORS
XRS1 IN B1 GND rppd w=20u l=0.5u          ; 10 ohm a cell, scaled to the cell's size
XRS2 IN B2 GND rppd w=20u l=0.5u
XRS3 IN B3 GND rppd w=20u l=0.5u
XRS4 IN B4 GND rppd w=20u l=0.5u

* FEEDBACK
XRF OUT F GND rppd w=2u l=0.54u           ; 105 ohm, mu above 1 from 1 to 120 GHz
XCF F IN cap_cmim w=51.6u l=51.6u         ; 4 pF, so the feedback still acts at 1 GHz

* BALLAST
XRB IB IN GND rsil w=1u l=4.15u           ; 37.5 ohm, 40/32 of the output stage's

* REPLICA
* Four Nx=1 units (K = 8) between the cells, each with 32 x 37.5 + 8 x 10 = 1280 ohm.
XQR1 IB BR1 E GND npn13G2 Nx=1
XRR1 IB BR1 GND rsil w=0.5u l=8.72u b=9
XQR2 IB BR2 E GND npn13G2 Nx=1
XRR2 IB BR2 GND rsil w=0.5u l=8.72u b=9
XQR3 IB BR3 E GND npn13G2 Nx=1
XRR3 IB BR3 GND rsil w=0.5u l=8.72u b=9
XQR4 IB BR4 E GND npn13G2 Nx=1
XRR4 IB BR4 GND rsil w=0.5u l=8.72u b=9

* REPLICA NODE BYPASS
XCB1 IB E cap_cmim w=18.2u l=18.2u      ; 0.5 pF units, below self-resonance at 60 GHz
XCB2 IB E cap_cmim w=18.2u l=18.2u
XCB3 IB E cap_cmim w=18.2u l=18.2u
XCB4 IB E cap_cmim w=18.2u l=18.2u

* WIRE LOADS
Cwire_in IN GND 8f
Cwire_out OUT GND 10f
Cwire_ib IB GND 3f
.ends stage3
