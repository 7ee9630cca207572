* EMITTER RETURNS
* Extraction gives capacitance only, so each stage's return from its emitter
* ground point to the ground mesh stays here, beside the drawn stage. Each
* estimate is the Metal1-Metal2 straps from the cells to the ground point in
* parallel, plus the via stack into the Metal1-Metal3 ground mesh.

.subckt emitter_return_s1 E GND
XL E GND line l=3.5p rdc=0.060            ; three cells, 12 um straps
.ends emitter_return_s1

.subckt emitter_return_s2 E GND
XL E GND line l=3.0p rdc=0.050            ; four cells, 10 um straps
.ends emitter_return_s2

.subckt emitter_return_s3 E GND
XL E GND line l=3.0p rdc=0.045            ; four cells, 10 um straps
.ends emitter_return_s3

.subckt emitter_return_s4 E GND
XL E GND line l=2.5p rdc=0.035            ; four wide cells, 8 um straps
.ends emitter_return_s4
