* OUTPUT STAGE AND ITS DRIVER
* The output stage between its own matches, driven by the third stage as in
* the amplifier, and fed by the bias core on the amplifier's trim pins. The
* deck provides VSUP, the TRIM sources and the drive at node DRIVE, which
* enters the third stage's input match behind 50 ohm. RFOUT carries a 50 ohm
* load here.

* RAIL
* Bond wire, top-level damping and the rail segments up to the second
* stage's tap, with the values of the amplifier's netlist.
RBONDO vsup vbondo 0.2
LBONDO vbondo vcco 1n
XRAILO4 vcco vo4 line l=12p rdc=0.03
XRAILO3 vo4 vo3 line l=30p rdc=0.08
XRAILO2 vo3 vo2 line l=30p rdc=0.08
XRDO vcco ndo 0 rppd w=30u l=0.55u
XCDO1 ndo 0 cap_cmim w=40.6u l=40.6u
XCDO2 ndo 0 cap_cmim w=40.6u l=40.6u
XCDO3 ndo 0 cap_cmim w=40.6u l=40.6u
XCDO4 ndo 0 cap_cmim w=40.6u l=40.6u
XCDO5 ndo 0 cap_cmim w=40.6u l=40.6u
XCDO6 ndo 0 cap_cmim w=40.6u l=40.6u
XCDO7 ndo 0 cap_cmim w=40.6u l=40.6u
XCDO8 ndo 0 cap_cmim w=40.6u l=40.6u

* BIAS
XBIASO vcco 0 ibo1 ibo2 ibo3 ibo4 trim0 trim1 trim2 bias_core

* FIRST TWO STAGES AS BIAS LOADS
* They draw their own current from the core and the rail, as in the
* amplifier, between 50 ohm bias tees with no signal.
XSO1 bo1 co1 ibo1 eo1 0 stage1
XRO1 eo1 0 emitter_return_s1
XSO2 bo2 co2 ibo2 eo2 0 stage2
XRO2 eo2 0 emitter_return_s2
LCO1 vcco co1 1u
LCO2 vcco co2 1u
CBO1 bo1 tbo1 10p
RBO1 tbo1 0 50
CCO1 co1 tco1 10p
RCO1 tco1 0 50
CBO2 bo2 tbo2 10p
RBO2 tbo2 0 50
CCO2 co2 tco2 10p
RCO2 tco2 0 50

* THIRD AND OUTPUT STAGES
* The drive enters the second stage's match through a DC block in place of
* the second stage's collector. Driven from 50 ohm through the third stage's
* match instead, the output stage alone read its OP1dB 0.3 dB above the
* amplifier's at tt and 0.9 dB above at slow.
RSOURCE drive src 50
CBLOCK src in3 10p
XM23O in3 b3 vo2 0 match_23
XS3O b3 c3 ibo3 e3 0 stage3
XR3O e3 0 emitter_return_s3
XM34O c3 b4 vo3 0 match_34
XS4O b4 c4 ibo4 e4 0 stage4
XR4O e4 0 emitter_return_s4
XMOUTO c4 rfout vo4 0 match_out
RLOAD rfout 0 50
