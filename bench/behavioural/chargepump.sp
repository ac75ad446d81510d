* Charge pump, behavioural
.subckt chargepump up upb dn dnb out icp0 icp1 en ib vdd vss

* Terminate the bias current
Rib ib vss 10k

* Set the switch gates and the trim
* Icp moves 12.5% a step with icp1:icp0 = 01 nominal.
Bgates gates vss V = 0.5*(1 + tanh((v(en,vss) - v(vdd,vss)/2)/0.02))
Btrim trim vss V = 200u*(1 + 0.125*(u(v(icp0,vss) - v(vdd,vss)/2)
+ + 2*u(v(icp1,vss) - v(vdd,vss)/2) - 1))
Bup vss out I = v(trim,vss)*v(gates,vss)*0.5*(1 + tanh((v(up,vss) - v(vdd,vss)/2)/0.02))
+ * tanh(max(v(vdd,out), 0)/0.1)
Bdn out vss I = v(trim,vss)*v(gates,vss)*0.5*(1 + tanh((v(dn,vss) - v(vdd,vss)/2)/0.02))
+ * tanh(max(v(out,vss), 0)/0.1)
.ends chargepump
