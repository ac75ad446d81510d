* Divide-by-2/3 cell, CML, behavioural
.subckt div23_cml cip cin p modin modout co en ib vdd vss

* Terminate the bias current
Rib ib vss 10k

* Convert the inputs
Aclock [%vd(cip cin)] [dclock] clock_in
Ainputs [p modin en] [dp dmodin den] cmos_in
.model clock_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model cmos_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Compute the next state
* A mod pulse is remembered for one output cycle, and p is read at the end
* of that cycle, so every cell reads p about two VCO periods after the
* output edge and the extra period falls into the next division.
Ahold den dreset inverter
Aidle [dco dextra] didle nor2
Aswallow [didle dpending dp] dswallow and3
Aco_next [dco dswallow] dco_next nor2
Amod_next [didle dmodin] dmod_next and2
Akeep [~didle dpending] dkeep and2
Apend_next [dmod_next dkeep] dpend_next or2
Aco dco_next dclock NULL dreset dco NULL dff
Aextra dswallow dclock NULL dreset dextra NULL dff
Amod dmod_next dclock NULL dreset dmod NULL dff
Apending dpend_next dclock NULL dreset dpending NULL dff
.model inverter d_inverter rise_delay=1p fall_delay=1p
.model nor2 d_nor rise_delay=1p fall_delay=1p
.model and2 d_and rise_delay=1p fall_delay=1p
.model and3 d_and rise_delay=1p fall_delay=1p
.model or2 d_or rise_delay=1p fall_delay=1p
.model dff d_dff clk_delay=25p set_delay=25p reset_delay=25p rise_delay=1p fall_delay=1p ic=0

* Drive the CMOS outputs
Aout [dco dmod] [co modout] cmos_out
.model cmos_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends div23_cml
