.subckt match_in IN OUT VCC GND
XLSH IN GND line l=46.0p rdc=0.044         ; shunt arm, also the pad's DC path to ground
XLEAD IN N1 line l=7.33p rdc=0.186         ; lead and plate of XC1, fed across its width
XC1 N1 OUT cap_cmim w=12.21u l=12.21u      ; 226 fF series arm and DC block
.ends match_in
