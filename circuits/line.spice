.subckt line A B l=100p rdc=0.05
Rdc A n1 {rdc}
L1 n1 B {l}
Rq n1 B {15*2*3.14159265*60e9*l}
.ends line
