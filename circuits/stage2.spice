.subckt stage2 IN OUT IB E GND

* DEVICES
XQ1 OUT B1 E GND npn13G2 Nx=7           ; 0.57 mA an emitter
XQ2 OUT B2 E GND npn13G2 Nx=7
XQ3 OUT B3 E GND npn13G2 Nx=7
XQ4 OUT B4 E GND npn13G2 Nx=7

* SERIES BASE RESISTORS
XRS1 IN B1 GND rppd w=17.5u l=0.5u        ; 11.4 ohm a cell, scaled to the cell's size
XRS2 IN B2 GND rppd w=17.5u l=0.5u
XRS3 IN B3 GND rppd w=17.5u l=0.5u
XRS4 IN B4 GND rppd w=17.5u l=0.5u

* FEEDBACK
* 110 ohm trades 1 dB of this stage's gain for a flatter chain and more mu margin.
XRF OUT F GND rppd w=2u l=0.58u
XCF F IN cap_cmim w=51.6u l=51.6u         ; 4 pF, so the feedback still acts at 1 GHz

* BALLAST
XRB IB IN GND rsil w=1u l=4.93u           ; 42.9 ohm, 40/28 of the output stage's

* REPLICA
* Four Nx=1 units (K = 7) between the cells, each with 28 x 42.9 + 7 x 11.4 = 1280 ohm.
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
Cwire_out OUT GND 8f
Cwire_ib IB GND 3f
.ends stage2
