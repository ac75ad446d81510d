* Early/late sampler, behavioural
.subckt sampler clk div trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss

* Delay the sampling clock by the trim
* Code 32 delays the clock by the same 16 ps as the divider path, so the
* threshold moves by 0.5 ps a step and by 16 ps either way.
Btrim trim vss V = u(v(trim0,vss)-v(vdd,vss)/2) + 2*u(v(trim1,vss)-v(vdd,vss)/2)
+ + 4*u(v(trim2,vss)-v(vdd,vss)/2) + 8*u(v(trim3,vss)-v(vdd,vss)/2)
+ + 16*u(v(trim4,vss)-v(vdd,vss)/2) + 32*u(v(trim5,vss)-v(vdd,vss)/2)
Bramp vss ramp I = 1m*0.5*(1 + tanh((v(clk,vss) - v(vdd,vss)/2)/0.02))
+ - 10m*v(ramp,vss)*0.5*(1 - tanh((v(clk,vss) - v(vdd,vss)/2)/0.02))
Cramp ramp vss 1p
Rramp ramp vss 1g
Bsample sample vss V = 0.5*(1 + tanh((v(ramp,vss) - 0.010 - 0.0005*v(trim,vss))/0.004))

* Convert the inputs
Aclock [sample clk] [dsample dclk] half
Adiv [div] [ddiv] divider_path
.model half adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model divider_path adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=26p fall_delay=26p

* Toggle on the divider, sample on the clock, retime on its falling edge
* q is high when the toggle has moved as often as the clock toggle, that is
* when the divider edge came first. The parity of the two toggles is set by
* the first edges after power-up.
Atoggle ~dtoggle ddiv NULL NULL dtoggle NULL dff
Aclock_toggle ~dclock_toggle dsample NULL NULL dclock_toggle NULL dff
Asample dtoggle dsample NULL NULL dsampled NULL dff
Amatch [dsampled dclock_toggle] dmatch xnor2
Aretime dmatch ~dclk NULL NULL dq NULL dff
.model dff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0
.model xnor2 d_xnor rise_delay=1p fall_delay=1p

* Drive the CMOS output
Aout [dq] [q] cmos_out
.model cmos_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends sampler
