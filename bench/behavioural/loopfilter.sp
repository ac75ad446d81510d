* Loop filter, behavioural
.subckt loopfilter cp vtune vlow vhigh preset_low preset_high vss

* Build the passive third order
* C3 is the varactor load of the QVCO on vtune.
R1 cp zero 8.2k
C1 zero vss 40p
C2 cp vss 0.5p
R3 cp vtune 1k

* Switch the presets through about 1 kOhm
* The block has no supply, so the gates switch at 0.6 V.
Blow_cp cp vlow I = 1m*v(cp,vlow)*0.5*(1 + tanh((v(preset_low,vss) - 0.6)/0.02))
Blow_vt vtune vlow I = 1m*v(vtune,vlow)*0.5*(1 + tanh((v(preset_low,vss) - 0.6)/0.02))
Bhigh_cp cp vhigh I = 1m*v(cp,vhigh)*0.5*(1 + tanh((v(preset_high,vss) - 0.6)/0.02))
Bhigh_vt vtune vhigh I = 1m*v(vtune,vhigh)*0.5*(1 + tanh((v(preset_high,vss) - 0.6)/0.02))
.ends loopfilter
