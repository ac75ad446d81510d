* Bias, behavioural
.subckt bias en vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* Decode the enable
Bon on vss V = 0.5*(1 + tanh((v(en,vss) - v(vdd,vss)/2)/0.02))

* Buffer the references
Blow low vss V = 0.40*v(on,vss)
Bhigh high vss V = 0.80*v(on,vss)
Rlow low vlow 50
Rhigh high vhigh 50

* Source 50 uA from each output
* Each output runs out of headroom near vdd like a PMOS mirror, so a spare
* output can be left open.
Bib0 vdd ib0 I = 50u*v(on,vss)*tanh(max(v(vdd,ib0), 0)/0.1)
Bib1 vdd ib1 I = 50u*v(on,vss)*tanh(max(v(vdd,ib1), 0)/0.1)
Bib2 vdd ib2 I = 50u*v(on,vss)*tanh(max(v(vdd,ib2), 0)/0.1)
Bib3 vdd ib3 I = 50u*v(on,vss)*tanh(max(v(vdd,ib3), 0)/0.1)
Bib4 vdd ib4 I = 50u*v(on,vss)*tanh(max(v(vdd,ib4), 0)/0.1)
Bib5 vdd ib5 I = 50u*v(on,vss)*tanh(max(v(vdd,ib5), 0)/0.1)
Bib6 vdd ib6 I = 50u*v(on,vss)*tanh(max(v(vdd,ib6), 0)/0.1)
Bib7 vdd ib7 I = 50u*v(on,vss)*tanh(max(v(vdd,ib7), 0)/0.1)
Bib8 vdd ib8 I = 50u*v(on,vss)*tanh(max(v(vdd,ib8), 0)/0.1)
.ends bias
