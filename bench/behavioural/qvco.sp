* QVCO, behavioural
.subckt qvco ip in qp qn vtune b0 b1 b2 b3 en ib vdd vss
.param fcentre=3.07e9 amplitude=0.4

* Terminate the bias current
Rib ib vss 10k

* Set the frequency from band and vtune
Bband band vss V = u(v(b0,vss)-v(vdd,vss)/2) + 2*u(v(b1,vss)-v(vdd,vss)/2)
+ + 4*u(v(b2,vss)-v(vdd,vss)/2) + 8*u(v(b3,vss)-v(vdd,vss)/2)
Bfreq freq vss V = 2.75 + 0.045*v(band,vss) + 0.175*(v(vtune,vss) - 0.35)

* Integrate the excess phase in cycles
* Integrate only the offset from fcentre so that the node stays small and
* keeps its accuracy over long runs. The time term keeps it at zero in the
* operating point.
Bphase vss excess I = 1m*(v(freq,vss) - fcentre/1e9)*(time > 0 ? 1 : 0)
Cphase excess vss 1p
Rphase excess vss 1e12

* Drive the tank nodes, I leading Q
Bswing swing vss V = amplitude*0.5*(1 + tanh((v(en,vss) - v(vdd,vss)/2)/0.03))
Bip ip vss V = v(vdd,vss) + v(swing,vss)*sin(2*pi*(fcentre*time + v(excess,vss)))
Bin in vss V = v(vdd,vss) - v(swing,vss)*sin(2*pi*(fcentre*time + v(excess,vss)))
Bqp qp vss V = v(vdd,vss) - v(swing,vss)*cos(2*pi*(fcentre*time + v(excess,vss)))
Bqn qn vss V = v(vdd,vss) + v(swing,vss)*cos(2*pi*(fcentre*time + v(excess,vss)))

* Load vtune with the varactors
Cvaractor vtune vss 1.3p
.ends qvco
