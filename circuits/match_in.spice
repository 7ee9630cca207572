.subckt match_in IN OUT VCC GND
XLSH IN GND line l=49.8p rdc=0.048         ; shunt arm, also the pad's DC path to ground
XLEAD IN N1 line l=10.6p rdc=0.56          ; lead and plate of XC1
XC1 N1 OUT cap_cmim w=12.21u l=12.21u      ; 226 fF series arm and DC block
.ends match_in
