* PLL loop on behavioural blocks

* Load the corner and kit cells
.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Load the behavioural blocks
.include coil.sp
.include qvco.sp
.include cml_buffer.sp
.include div23_cml.sp
.include div23_tspc.sp
.include pfd.sp
.include chargepump.sp
.include loopfilter.sp
.include dtc.sp
.include sampler.sp
.include bias.sp

.option method=trap
.param vtune_start=0.635714

* Drive supply, reset and reference
Vdd vdd 0 {vdd}
Vreset rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
Vsource source 0 pulse({vdd} 0 2n 100p 100p 3.9n 8n)
Xreference ref source vdd 0 sg13g2_inv_4

* Bias the oscillator
Xbias en_bias vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
Rspare ib8 0 10k
Xqvco ip in qp qn vtune b0 b1 b2 b3 en_vco ib0 vdd 0 qvco
Xcoil_i ip in vdd 0 coil
Xcoil_q qp qn vdd 0 coil

* Buffer I, Q, tap and dummy
Xbuffer_i ip in out_ip out_in en_buf ib1 vdd 0 cml_buffer
Xbuffer_q qp qn out_qp out_qn en_buf ib2 vdd 0 cml_buffer
Xbuffer_tap ip in tap_p tap_n en_buf ib3 vdd 0 cml_buffer
Xbuffer_dummy qp qn dummy_p dummy_n en_buf ib4 vdd 0 cml_buffer

* Load the outputs like the serializer
XMload_ip 0 out_ip 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload_in 0 out_in 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload_qp 0 out_qp 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload_qn 0 out_qn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Cwire_ip out_ip 0 40f
Cwire_in out_in 0 40f
Cwire_qp out_qp 0 40f
Cwire_qn out_qn 0 40f

* Chain the dividers, with the dummy load
Xdiv0 tap_p tap_n p0 mod1 div co0 en_div ib5 vdd 0 div23_cml
Xdiv1 co0 co1 p1 mod2 mod1 en_div vdd 0 div23_tspc
Xdiv2 co1 co2 p2 mod3 mod2 en_div vdd 0 div23_tspc
Xdiv3 co2 co3 p3 vdd mod3 en_div vdd 0 div23_tspc
Xdiv_dummy dummy_p dummy_n 0 vdd dummy_mod dummy_co 0 ib7 vdd 0 div23_cml

* Close the loop
Xdtc ref dtc_out d0 d1 d2 d3 d4 d5 d6 d7 en_dtc vdd 0 dtc
Xpfd dtc_out div up upb dn dnb en_cp vdd 0 pfd
* The pump is biased with the bias block, as in spice/pll.sp.
Xpump up upb dn dnb cp icp0 icp1 en_bias ib6 vdd 0 chargepump
Xfilter cp vtune vlow vhigh preset_low preset_high 0 loopfilter
Xsampler dtc_out div trim0 trim1 trim2 trim3 trim4 trim5 q vdd 0 sampler

* Bridge the logic inputs
Alogic_in [rst_n q div ref] [logic_rst_n logic_q logic_div logic_ref] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the logic in Icarus
* The shim maps the first node of each vector onto the most significant bit.
Alogic [logic_rst_n logic_q logic_div logic_ref]
+ [l_preset_high l_preset_low l_en_cp l_en_dtc l_en_div l_en_buf l_vco_sleep l_bias_sleep
+  l_icp1 l_icp0 l_b3 l_b2 l_b1 l_b0 l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0
+  l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_p3 l_p2 l_p1 l_p0] pll_logic
.model pll_logic d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=20p

* Buffer the logic outputs
Alogic_out
+ [l_preset_high l_preset_low l_en_cp l_en_dtc l_en_div l_en_buf l_vco_sleep l_bias_sleep
+  l_icp1 l_icp0 l_b3 l_b2 l_b1 l_b0 l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0
+  l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_p3 l_p2 l_p1 l_p0]
+ [a_preset_high a_preset_low a_en_cp a_en_dtc a_en_div a_en_buf a_vco_sleep a_bias_sleep
+  a_icp1 a_icp0 a_b3 a_b2 a_b1 a_b0 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+  a_d7 a_d6 a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_p3 a_p2 a_p1 a_p0] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Xo_preset_high preset_high a_preset_high vdd 0 sg13g2_buf_2
Xo_preset_low preset_low a_preset_low vdd 0 sg13g2_buf_2
Xo_en_cp en_cp a_en_cp vdd 0 sg13g2_buf_2
Xo_en_dtc en_dtc a_en_dtc vdd 0 sg13g2_buf_2
Xo_en_div en_div a_en_div vdd 0 sg13g2_buf_2
Xo_en_buf en_buf a_en_buf vdd 0 sg13g2_buf_2
* The sleep outputs are active high, so inverting output cells give the enables.
Xo_vco_sleep en_vco a_vco_sleep vdd 0 sg13g2_inv_2
Xo_bias_sleep en_bias a_bias_sleep vdd 0 sg13g2_inv_2
Xo_icp1 icp1 a_icp1 vdd 0 sg13g2_buf_2
Xo_icp0 icp0 a_icp0 vdd 0 sg13g2_buf_2
Xo_b3 b3 a_b3 vdd 0 sg13g2_buf_2
Xo_b2 b2 a_b2 vdd 0 sg13g2_buf_2
Xo_b1 b1 a_b1 vdd 0 sg13g2_buf_2
Xo_b0 b0 a_b0 vdd 0 sg13g2_buf_2
Xo_trim5 trim5 a_trim5 vdd 0 sg13g2_buf_2
Xo_trim4 trim4 a_trim4 vdd 0 sg13g2_buf_2
Xo_trim3 trim3 a_trim3 vdd 0 sg13g2_buf_2
Xo_trim2 trim2 a_trim2 vdd 0 sg13g2_buf_2
Xo_trim1 trim1 a_trim1 vdd 0 sg13g2_buf_2
Xo_trim0 trim0 a_trim0 vdd 0 sg13g2_buf_2
Xo_d7 d7 a_d7 vdd 0 sg13g2_buf_2
Xo_d6 d6 a_d6 vdd 0 sg13g2_buf_2
Xo_d5 d5 a_d5 vdd 0 sg13g2_buf_2
Xo_d4 d4 a_d4 vdd 0 sg13g2_buf_2
Xo_d3 d3 a_d3 vdd 0 sg13g2_buf_2
Xo_d2 d2 a_d2 vdd 0 sg13g2_buf_2
Xo_d1 d1 a_d1 vdd 0 sg13g2_buf_2
Xo_d0 d0 a_d0 vdd 0 sg13g2_buf_2
Xo_p3 p3 a_p3 vdd 0 sg13g2_buf_2
Xo_p2 p2 a_p2 vdd 0 sg13g2_buf_2
Xo_p1 p1 a_p1 vdd 0 sg13g2_buf_2
Xo_p0 p0 a_p0 vdd 0 sg13g2_buf_2

* Start the filter at 3.07 GHz
.ic v(vtune)={vtune_start} v(cp)={vtune_start} v(xfilter.zero)={vtune_start}

.control
set num_threads=1
tran 1p 2u 0 6.5p
rusage time
wrdata loop_edges.txt v(div) v(dtc_out) v(vtune)
.endc
.end
