* Phase-domain oscillator and divider

* The phase in VCO cycles is fnom * time plus the integrated excess frequency, so the integrator
* stays near zero and keeps its accuracy. The divider output is high while the phase lies within
* one cycle after the count of the next edge. The count (13 bits) comes from the counter in the
* logic's cosimulation, which adds the ratio at the falling edge of the divider output.
.subckt phase_vco vtune out k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 vdd vss
+ fnom=3.07e9 phase=0 vcentre=0.5 f0=3.07e9 f1=170e6 f2=0 f3=0 cload=1.3p width=0.1

* excess frequency in GHz
Bexcess excess vss v = (f0 - fnom + f1*(v(vtune,vss) - vcentre)
+ + f2*pwr(v(vtune,vss) - vcentre, 2) + f3*pwr(v(vtune,vss) - vcentre, 3)) * 1e-9

* excess phase in cycles
Aphase excess phase_excess integrator
.model integrator int(gain=1e9 out_ic=0 out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1e-3)

* count of the next divider edge
Bcount count vss v = u(v(k0,vss) - 0.5*v(vdd,vss)) + 2*u(v(k1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(k2,vss) - 0.5*v(vdd,vss)) + 8*u(v(k3,vss) - 0.5*v(vdd,vss))
+ + 16*u(v(k4,vss) - 0.5*v(vdd,vss)) + 32*u(v(k5,vss) - 0.5*v(vdd,vss))
+ + 64*u(v(k6,vss) - 0.5*v(vdd,vss)) + 128*u(v(k7,vss) - 0.5*v(vdd,vss))
+ + 256*u(v(k8,vss) - 0.5*v(vdd,vss)) + 512*u(v(k9,vss) - 0.5*v(vdd,vss))
+ + 1024*u(v(k10,vss) - 0.5*v(vdd,vss)) + 2048*u(v(k11,vss) - 0.5*v(vdd,vss))
+ + 4096*u(v(k12,vss) - 0.5*v(vdd,vss))

* phase past the count
Blead lead vss v = phase + fnom*time + v(phase_excess,vss) - v(count,vss)

* divider pulse, one VCO cycle wide
Bout out vss v = v(vdd,vss) * 0.25 * (1 + tanh(v(lead,vss)/width)) * (1 + tanh((1 - v(lead,vss))/width))


* varactor load on vtune, fitted with the oscillator
Cload vtune vss {cload}
.ends phase_vco
