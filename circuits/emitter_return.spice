* EMITTER RETURNS
* Extraction gives capacitance only, so each stage's return from its emitters
* to the ground mesh stays here, beside the drawn stage. Each is the drawn
* path that layout/stage.py estimates: the Metal2 to Metal5 emitter bands of
* both rows out to the E bars at the block's left and right edges, plus
* 0.3 pH and 7 mohm for the entry into the Metal1 to Metal3 mesh there. The
* drawing fails when a value here differs from its own estimate.

.subckt emitter_return_s1 E GND
XL E GND line l=1.47p rdc=0.0224                  ; three cells, replicas beside the lower one
.ends emitter_return_s1

.subckt emitter_return_s2 E GND
XL E GND line l=1.55p rdc=0.0219                  ; four replicas between the lower cells
.ends emitter_return_s2

.subckt emitter_return_s3 E GND
XL E GND line l=1.66p rdc=0.0226                  ; four replicas between the lower cells
.ends emitter_return_s3

.subckt emitter_return_s4 E GND
XL E GND line l=2.00p rdc=0.0247                  ; five replicas between the lower cells
.ends emitter_return_s4
