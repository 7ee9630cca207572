* EMITTER RETURNS
* Extraction gives capacitance only, so each stage's return from its emitter
* ground point to the ground mesh stays here, beside the drawn stage. Each
* estimate is the drawn strap (two rows of cells facing a channel, Metal2
* to Metal5) and the via stack in the ground box, plus 0.3 pH and 7 mohm
* for the entry into the Metal1-Metal3 mesh.

.subckt emitter_return_s1 E GND
XL E GND line l=2.23p rdc=0.025           ; 28.6 um to the farthest emitter
.ends emitter_return_s1

.subckt emitter_return_s2 E GND
XL E GND line l=2.11p rdc=0.023           ; 25.9 um
.ends emitter_return_s2

.subckt emitter_return_s3 E GND
XL E GND line l=2.22p rdc=0.024           ; 28.1 um
.ends emitter_return_s3

.subckt emitter_return_s4 E GND
XL E GND line l=2.48p rdc=0.025           ; 38.1 um
.ends emitter_return_s4
