* CML buffer, behavioural
.subckt cml_buffer inp inn outp outn en ib vdd vss

* Terminate the bias current
Rib ib vss 10k

* Steer the tail into the loads
Bsteer steer vss V = 0.5*(1 + tanh((v(en,vss) - v(vdd,vss)/2)/0.03))
+ * tanh(5*(v(inp,vss) - v(inn,vss)))
Btail tail vss V = 0.5*(1 + tanh((v(en,vss) - v(vdd,vss)/2)/0.03))
Bp drivep vss V = v(vdd,vss) - 0.22*v(tail,vss) + 0.22*v(steer,vss)
Bn driven vss V = v(vdd,vss) - 0.22*v(tail,vss) - 0.22*v(steer,vss)
Rp drivep outp 100
Rn driven outn 100
.ends cml_buffer
