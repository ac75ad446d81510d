* Coil, behavioural
.subckt coil a b ct vss
La a na 1n
Ra na ct 1.93
Lb ct nb 1n
Rb nb b 1.93
Cab a b 10f
Ca a sa 25f
Rsa sa vss 300
Cb b sb 25f
Rsb sb vss 300
.ends coil
