* CML divide-by-2/3 testbench

.include corner.spice
.include ../../spice/cml_buffer.sp
.include ../../spice/div23_cml.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=3.5g amp=0.3

* supplies and bias
Vsupply vdd 0 {vdd}
Vmeter_div vdd vdd_div 0
Vmeter_tap vdd vdd_tap 0
Vground vss 0 0
Ibias_tap vdd ib_tap 50u
Ibias_div vdd ib_div 50u

* tank drive at vdd
Vinp inp 0 sin({vdd} {amp} {fin} 0 0 0)
Vinn inn 0 sin({vdd} {amp} {fin} 0 0 180)

* control inputs through logic output cells
Venable enable_logic 0 dc {vdd}
Vreset reset_logic 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vforce force_logic 0 dc {vdd}
Vtoggle toggle_logic 0 dc 0
Vp0 p0_logic 0 pwl(0 0 4n 0 4.05n {vdd})
Vp1 p1 0 dc 0
Vp2 p2 0 dc 0
Vp3 p3 0 dc {vdd}
Xbuffer_en en enable_logic vdd vss sg13g2_buf_2
Xbuffer_reset reset_n reset_logic vdd vss sg13g2_buf_2
Xbuffer_force force force_logic vdd vss sg13g2_buf_2
Xbuffer_toggle toggle_reset_n toggle_logic vdd vss sg13g2_buf_2
Xbuffer_p0 p0 p0_select vdd vss sg13g2_buf_2

* p0 from the source, or alternated by a flop on the falling edge of div
Xp0_select p0_select p0_logic p0_toggle vdd vss sg13g2_or2_1
Xp0_toggle p0_toggle p0_toggle_n div_n p0_toggle_n toggle_reset_n vdd vss sg13g2_dfrbp_1

* tap buffer and cell under test
Xtap inp inn cip cin en ib_tap vdd_tap vss cml_buffer
Xdut cip cin p0 modin div co en ib_div vdd_div vss div23_cml

* stand-in for the three TSPC cells, next = not state or (eoc and p), eoc next = not state and modin
* The force input holds the first eoc flop, and so modin, high for the divide-by-2 and 3 check.
Xstate1 state1 state1_n co next1 reset_n vdd vss sg13g2_dfrbp_1
Xnext1 next1 eoc1 p1 state1_n vdd vss sg13g2_a21o_1
Xeoc1 modin eoc1_n co eoc_forced1 reset_n vdd vss sg13g2_dfrbp_2
Xeoc_next1 eoc_next1 state1_n modout2 vdd vss sg13g2_and2_1
Xeoc_force1 eoc_forced1 eoc_next1 force vdd vss sg13g2_or2_1
Xeoc1_copy eoc1 modin vdd vss sg13g2_buf_1

Xstate2 state2 state2_n state1 next2 reset_n vdd vss sg13g2_dfrbp_1
Xnext2 next2 eoc2 p2 state2_n vdd vss sg13g2_a21o_1
Xeoc2 modout2 eoc2_n state1 eoc_next2 reset_n vdd vss sg13g2_dfrbp_1
Xeoc_next2 eoc_next2 state2_n modout3 vdd vss sg13g2_and2_1
Xeoc2_copy eoc2 modout2 vdd vss sg13g2_buf_1

Xstate3 state3 state3_n state2 next3 reset_n vdd vss sg13g2_dfrbp_1
Xnext3 next3 eoc3 p3 state3_n vdd vss sg13g2_a21o_1
Xeoc3 modout3 eoc3_n state2 eoc_next3 reset_n vdd vss sg13g2_dfrbp_1
Xeoc_next3 eoc_next3 state3_n vdd vdd vss sg13g2_and2_1
Xeoc3_copy eoc3 modout3 vdd vss sg13g2_buf_1

* divider output loads, detector and sampler inputs
Xload_pfd div_n div vdd vss sg13g2_inv_1
Xload_sampler sampler_in div vdd vss sg13g2_inv_1
XCwire_div div vss cparasitic c=30f
XCwire_co co vss cparasitic c=20f

.option method=trap
.control
set num_threads=1
let period = 1 / 3.5g
let half = 0.6

echo "div23_cml_tb: modin forced high, p0 low then high"
tran 1p 8n 0 6p
let supply = v(vdd)[0]
let clock = v(cip) - v(cin)
meas tran co_a when v(co)=half rise=1 td=1.5n
meas tran co_b when v(co)=half rise=5 td=1.5n
meas tran co_c when v(co)=half rise=1 td=4.8n
meas tran co_d when v(co)=half rise=3 td=4.8n
let ratio_p0 = (co_b - co_a) / 4 / period
let ratio_p1 = (co_d - co_c) / 2 / period
meas tran div_rise when v(div)=half rise=1 td=5n
let start = div_rise
meas tran div_fall when v(div)=half fall=1 td=$&start
let modout_width_ps = (div_fall - div_rise) * 1e12
meas tran div_high max v(div) from=5n to=8n
meas tran div_low min v(div) from=5n to=8n
let back = div_rise - period
meas tran clock_before when clock=0 rise=1 td=$&back
let modout_delay_ps = (div_rise - clock_before) * 1e12
let early = co_c - period
meas tran clock_co when clock=0 rise=1 td=$&early
let co_delay_ps = (co_c - clock_co) * 1e12
meas tran co_high_time when v(co)=half fall=1 td=$&co_c
let co_high_ps = (co_high_time - co_c) * 1e12
meas tran idd_div avg i(vmeter_div) from=2n to=8n
meas tran idd_tap avg i(vmeter_tap) from=2n to=8n
meas tran cip_max max v(cip) from=2n to=8n
meas tran cip_min min v(cip) from=2n to=8n
let tap_swing_v = (cip_max - cip_min) / 2
let idd_div_ma = idd_div * 1000
let idd_tap_ma = idd_tap * 1000
echo "ratio_p0 = $&ratio_p0"
echo "ratio_p1 = $&ratio_p1"
echo "modout_width_ps = $&modout_width_ps"
echo "modout_delay_ps = $&modout_delay_ps"
echo "co_delay_ps = $&co_delay_ps"
echo "co_high_p1_ps = $&co_high_ps"
echo "div_high_v = $&div_high"
echo "div_low_v = $&div_low"
echo "tap_swing_v = $&tap_swing_v"
echo "idd_div_ma = $&idd_div_ma"
echo "idd_tap_ma = $&idd_tap_ma"

echo "div23_cml_tb: whole chain, p3 high, p0 alternated on each division"
alter @vforce[dc] = 0
alter @vtoggle[dc] = $&supply
alter @vp0[pwl] = [ 0 0 1n 0 ]
tran 1p 20n 0 6p
meas tran div_1 when v(div)=half rise=1
meas tran div_2 when v(div)=half rise=2
meas tran div_3 when v(div)=half rise=3
let ratio_a = (div_2 - div_1) / period
let ratio_b = (div_3 - div_2) / period
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
.endc
.end
