* Quadrature clock PLL top level

.subckt pll ref rst_n oip oin oqp oqn vdd_vco vdd_buf vdd_div vdd_loop vdd_bias vdd_dig vss
+ addr3 addr2 addr1 addr0
+ wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we
+ rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0

* bias and references
* ib8 is a spare output and stays unloaded.
Xbias en_bias vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd_bias vss bias

* oscillator and output buffers
Xvco ip in qp qn vtune band0 band1 band2 band3 en_vco ib0 vdd_vco vss qvco
Xbuf_i ip in oip oin en_buf ib1 vdd_buf vss cml_driver
Xbuf_q qp qn oqp oqn en_buf ib2 vdd_buf vss cml_driver

* divider tap on I and its dummy on Q
Xbuf_tap ip in tapp tapn en_buf ib3 vdd_div vss cml_buffer
Xbuf_dummy qp qn dummyp dummyn en_buf ib4 vdd_div vss cml_buffer

* divider chain, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0
* The tap buffer's enable biases the first cell's tails, and en_div from the restart cell only holds the
* chain, so the first division after the release runs at full current.
Xrestart restart_request dtc_out tapp tapn en_div ib7 vdd_div vss restart
Xdiv0 tapp tapn p0 mod1 div clk1 en_div en_buf ib5 vdd_div vss div23_cml
Xdiv1 clk1 clk2 p1 mod2 mod1 en_div vdd_div vss div23_tspc
Xdiv2 clk2 clk3 p2 mod3 mod2 en_div vdd_div vss div23_tspc
Xdiv3 clk3 clk4 p3 vdd_div mod3 en_div vdd_div vss div23_tspc

* Load the dummy buffer with the clock gates of the first divider cell, so I and Q see equal loads.
XMload_dummyp vss dummyp vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.5p ad=6.5p ps=36.5u pd=36.5u  ; four 8u clock gates
XMload_dummyn vss dummyn vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.5p ad=6.5p ps=36.5u pd=36.5u  ; four 8u clock gates

* converter, detector, pump, filter and sampler
Xdtc ref dtc_out code0 code1 code2 code3 code4 code5 code6 code7 en_dtc vdd_loop vss dtc
Xpfd dtc_out div up upb dn dnb en_cp vdd_loop vss pfd
* The pump is biased with the bias block and steers into its held dummy node while the detector
* is held in reset, so its bias lines and the dummy node have settled when en_cp starts the
* detector. Enabled with en_cp, the pump took about 60 ns to settle, and in that time every
* detector pulse took charge off the filter.
Xcp up upb dn dnb cp icp0 icp1 en_bias ib6 vdd_loop vss chargepump
Xfilter cp vtune vlow vhigh preset_low preset_high vss loopfilter
Xsampler dtc_out div trim0 trim1 trim2 trim3 trim4 trim5 q vdd_loop vss sampler

* wire loads of the top-level routes
XCw_ip ip vss cparasitic c=15f
XCw_in in vss cparasitic c=15f
XCw_qp qp vss cparasitic c=15f
XCw_qn qn vss cparasitic c=15f
XCw_div div vss cparasitic c=10f
XCw_dtc dtc_out vss cparasitic c=10f
XCw_vtune vtune vss cparasitic c=10f

* logic interface
* The vtune comparators are not built yet, so their inputs read vss.
Alogic_in [rst_n q div ref vss vss] [rst_n_d q_d div_d ref_d vtune_low_d vtune_high_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* pll_core in Icarus
* The shim takes the ports in their order in pll_core, inputs then outputs, and maps the first node
* of each port onto its most significant bit. The register port stays digital at the pins.
Alogic [ref_d div_d q_d rst_n_d vtune_low_d vtune_high_d
+ addr3 addr2 addr1 addr0
+ wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we ] [
+ rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ preset_high_d preset_low_d en_cp_d en_dtc_d en_div_d en_buf_d vco_sleep_d bias_sleep_d
+ icp1_d icp0_d band3_d band2_d band1_d band0_d trim5_d trim4_d
+ trim3_d trim2_d trim1_d trim0_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d p3_d p2_d p1_d p0_d ] null pll_core
.model pll_core d_cosim simulation="ivlng" sim_args=["pll_core.vvp"] delay=20p
Alogic_out [
+ preset_high_d preset_low_d en_cp_d en_dtc_d en_div_d en_buf_d vco_sleep_d bias_sleep_d
+ icp1_d icp0_d band3_d band2_d band1_d band0_d trim5_d trim4_d
+ trim3_d trim2_d trim1_d trim0_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d p3_d p2_d p1_d p0_d ] [
+ preset_high_l preset_low_l en_cp_l en_dtc_l en_div_l en_buf_l vco_sleep_l bias_sleep_l
+ icp1_l icp0_l band3_l band2_l band1_l band0_l trim5_l trim4_l
+ trim3_l trim2_l trim1_l trim0_l code7_l code6_l code5_l code4_l
+ code3_l code2_l code1_l code0_l p3_l p2_l p1_l p0_l ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* The kit buffers stand for the logic's own output cells.
Xo_p0 p0 p0_l vdd_dig vss sg13g2_buf_2
Xo_p1 p1 p1_l vdd_dig vss sg13g2_buf_2
Xo_p2 p2 p2_l vdd_dig vss sg13g2_buf_2
Xo_p3 p3 p3_l vdd_dig vss sg13g2_buf_2
Xo_code0 code0 code0_l vdd_dig vss sg13g2_buf_2
Xo_code1 code1 code1_l vdd_dig vss sg13g2_buf_2
Xo_code2 code2 code2_l vdd_dig vss sg13g2_buf_2
Xo_code3 code3 code3_l vdd_dig vss sg13g2_buf_2
Xo_code4 code4 code4_l vdd_dig vss sg13g2_buf_2
Xo_code5 code5 code5_l vdd_dig vss sg13g2_buf_2
Xo_code6 code6 code6_l vdd_dig vss sg13g2_buf_2
Xo_code7 code7 code7_l vdd_dig vss sg13g2_buf_2
Xo_trim0 trim0 trim0_l vdd_dig vss sg13g2_buf_2
Xo_trim1 trim1 trim1_l vdd_dig vss sg13g2_buf_2
Xo_trim2 trim2 trim2_l vdd_dig vss sg13g2_buf_2
Xo_trim3 trim3 trim3_l vdd_dig vss sg13g2_buf_2
Xo_trim4 trim4 trim4_l vdd_dig vss sg13g2_buf_2
Xo_trim5 trim5 trim5_l vdd_dig vss sg13g2_buf_2
Xo_band0 band0 band0_l vdd_dig vss sg13g2_buf_2
Xo_band1 band1 band1_l vdd_dig vss sg13g2_buf_2
Xo_band2 band2 band2_l vdd_dig vss sg13g2_buf_2
Xo_band3 band3 band3_l vdd_dig vss sg13g2_buf_2
Xo_icp0 icp0 icp0_l vdd_dig vss sg13g2_buf_2
Xo_icp1 icp1 icp1_l vdd_dig vss sg13g2_buf_2
* The sleep outputs go through inverting output cells, so the bias and the oscillator are on
* in the operating point.
Xo_bias_sleep en_bias bias_sleep_l vdd_dig vss sg13g2_inv_2
Xo_vco_sleep en_vco vco_sleep_l vdd_dig vss sg13g2_inv_2
Xo_en_buf en_buf en_buf_l vdd_dig vss sg13g2_buf_2
Xo_en_div restart_request en_div_l vdd_dig vss sg13g2_buf_2
Xo_en_dtc en_dtc en_dtc_l vdd_dig vss sg13g2_buf_2
Xo_en_cp en_cp en_cp_l vdd_dig vss sg13g2_buf_2
Xo_preset_low preset_low preset_low_l vdd_dig vss sg13g2_buf_2
Xo_preset_high preset_high preset_high_l vdd_dig vss sg13g2_buf_2

.ends pll
