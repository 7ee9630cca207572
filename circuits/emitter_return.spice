* EMITTER RETURNS
* Extraction gives capacitance only, so each stage's return from its emitter
* ground point to the ground mesh stays here, beside the drawn stage. Each
* estimate is the drawn strap (two rows of cells facing a channel, Metal2
* to Metal5, with the replicas between the cells) and the via stack in the
* ground box, plus 0.3 pH and 7 mohm for the entry into the Metal1-Metal3
* mesh.

.subckt emitter_return_s1 E GND
XL E GND line l=3.20p rdc=0.033                  ; replicas between the upper cells
.ends emitter_return_s1

.subckt emitter_return_s2 E GND
XL E GND line l=2.66p rdc=0.028                  ; two replicas between each row's cells
.ends emitter_return_s2

.subckt emitter_return_s3 E GND
XL E GND line l=2.80p rdc=0.029                  ; two replicas between each row's cells
.ends emitter_return_s3

.subckt emitter_return_s4 E GND
XL E GND line l=2.49p rdc=0.026                  ; one replica between each row's cells, three above
.ends emitter_return_s4
