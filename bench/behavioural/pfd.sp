* Phase-frequency detector, behavioural
.subckt pfd ref div up upb dn dnb en vdd vss

* Convert the inputs
Ainputs [ref div en] [dref ddiv den] cmos_in
.model cmos_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Build the tri-state detector
* The reset gate delay sets a reset pulse of about 100 ps against the dead zone.
Aup den dref NULL dreset dup dupb dff
Adn den ddiv NULL dreset ddn ddnb dff
Aboth [dup ddn] dboth reset_gate
Areset [dboth ~den] dreset or2
.model dff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0
.model reset_gate d_and rise_delay=70p fall_delay=10p
.model or2 d_or rise_delay=1p fall_delay=1p

* Drive the CMOS outputs
Aout [dup dupb ddn ddnb] [up upb dn dnb] cmos_out
.model cmos_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends pfd
