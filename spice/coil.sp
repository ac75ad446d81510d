* Tank coil model

.subckt coil a b ct vss

* Winding halves
L1 a n1 1n          ; half of 2 nH differential
R1 n1 ct 1.82        ; series loss, Q of 10 at 3.07 GHz with the substrate branches
L2 b n2 1n          ; half of 2 nH differential
R2 n2 ct 1.82        ; series loss, Q of 10 at 3.07 GHz with the substrate branches

* Substrate branches
Cox1 a s1 40f       ; oxide under one half of the winding
Rsub1 s1 vss 300    ; substrate spreading
Cox2 b s2 40f       ; oxide under one half of the winding
Rsub2 s2 vss 300    ; substrate spreading

* Winding to winding
Cw a b 10f          ; interturn coupling

.ends coil
