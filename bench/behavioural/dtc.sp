* DTC, behavioural
.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 en vdd vss

* Decode the code
Bcode code vss V = u(v(d0,vss)-v(vdd,vss)/2) + 2*u(v(d1,vss)-v(vdd,vss)/2)
+ + 4*u(v(d2,vss)-v(vdd,vss)/2) + 8*u(v(d3,vss)-v(vdd,vss)/2)
+ + 16*u(v(d4,vss)-v(vdd,vss)/2) + 32*u(v(d5,vss)-v(vdd,vss)/2)
+ + 64*u(v(d6,vss)-v(vdd,vss)/2) + 128*u(v(d7,vss)-v(vdd,vss)/2)

* Hold the threshold from the input rising edge
* The code for the next edge arrives while the input is still high, so the
* threshold must not follow it until the input falls.
Bthreshold threshold vss V = 0.150 + 0.0025*v(code,vss)
Bhold vss hold I = 10m*v(threshold,hold)*0.5*(1 - tanh((v(in,vss) - v(vdd,vss)/2)/0.02))
Chold hold vss 1p
Rhold hold vss 1g

* Start a ramp of 1 mV/ps at the input rising edge
* The ramp gives a delay that is exact between time points, which an
* adc_bridge would quantize to the time step.
Bramp vss ramp I = 1m*0.5*(1 + tanh((v(in,vss) - v(vdd,vss)/2)/0.02))
+ - 10m*v(ramp,vss)*0.5*(1 - tanh((v(in,vss) - v(vdd,vss)/2)/0.02))
Cramp ramp vss 1p
Rramp ramp vss 1g

* Fire the output at 150 ps + code x 2.5 ps
Bout drive vss V = v(vdd,vss)*0.5*(1 + tanh((v(en,vss) - v(vdd,vss)/2)/0.02))
+ * 0.5*(1 + tanh((v(ramp,vss) - v(hold,vss))/0.008))
Rout drive out 100
.ends dtc
