* CML divide-by-2/3 testbench

.include corner.spice
.include ../../spice/cml_buffer.sp
.include ../../spice/div23_cml.sp
.include ../../spice/div23_tspc.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* top input frequency, 3.14 GHz at the slow corner
.param fin={vdd < 1.17 ? 3.14g : 3.5g} amp=0.3

* supplies and bias
Vsupply vdd 0 {vdd}
Vmeter_div vdd vdd_div 0
Vmeter_tap vdd vdd_tap 0
Vmeter_tspc vdd vdd_tspc 0
Vground vss 0 0
Ibias_tap vdd ib_tap dc 50u
Ibias_div vdd ib_div dc 50u

* tank drive at vdd
Vinp inp 0 sin({vdd} {amp} {fin} 0 0 0)
Vinn inn 0 sin({vdd} {amp} {fin} 0 0 180)

* enables through logic output cells
* The tap runs from the operating point on. The divider is held in reset through it and released at 1 ns.
Venable_tap enable_tap_logic 0 dc {vdd}
Venable enable_logic 0 pwl(0 0 1n 0 1.1n {vdd})
Xbuffer_en_tap en_tap enable_tap_logic vdd vss sg13g2_buf_2
Xbuffer_en en enable_logic vdd vss sg13g2_buf_2

* program bits
* p3 p2 = 1 0 are static. p1 p0 step through 00, 01, 10 with a mod-3 counter clocked by div, which moves
* them 4 ns after each div edge. The reset input holds the counter for the fixed-ratio run.
Vp3 p3 0 dc {vdd}
Vp2 p2 0 dc 0
Vstatic p0_static_src 0 dc {vdd}
Vhold hold_src 0 dc {vdd}
Aadc [div p0_static_src hold_src] [div_d p0_static hold] adc
Aff0 d0 div_d null hold q0 q0b ff
Aff1 q0 div_d null hold q1 q1b ff
Anext [q0 q1] d0 nor
Ap0 [q0 p0_static] p0_d or
Adac [p0_d q1] [p0_src p1_src] dac
Xbuffer_p0 p0 p0_src vdd vss sg13g2_buf_2
Xbuffer_p1 p1 p1_src vdd vss sg13g2_buf_2
.model adc adc_bridge(in_low=0.5 in_high=0.6 rise_delay=1p fall_delay=1p)
.model nor d_nor(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=4n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* tap buffer and cell under test
Xtap inp inn cip cin en_tap ib_tap vdd_tap vss cml_buffer
Xdut cip cin p0 modin div co en en_tap ib_div vdd_div vss div23_cml

* the three TSPC cells of the divider, last modin tied high
Xtspc1 co co1 p1 modin12 modin en vdd_tspc vss div23_tspc
Xtspc2 co1 co2 p2 modin23 modin12 en vdd_tspc vss div23_tspc
Xtspc3 co2 co3 p3 vdd_tspc modin23 en vdd_tspc vss div23_tspc

* divider output loads, detector and sampler inputs
Xload_pfd div_n div vdd vss sg13g2_inv_1
Xload_sampler sampler_in div vdd vss sg13g2_inv_1
XCwire_div div vss cparasitic c=30f
XCwire_co co vss cparasitic c=20f
XCwire_modin modin vss cparasitic c=5f

.option method=trap

.control
set num_threads=1
let half = 0.6

* run the whole divider at the top input frequency with N = 25
echo "div23_cml_tb: 3.5 GHz (3.14 GHz at slow), N = 25 held"
tran 1p 34n 0 6p
let supply = v(vdd)[length(time) - 1]
let clock = v(cip) - v(cin)
meas tran clock_1 when clock=0 rise=10
meas tran clock_2 when clock=0 rise=30
let period = (clock_2 - clock_1) / 20
meas tran div_1 when v(div)=half rise=2
meas tran div_2 when v(div)=half rise=3
let ratio_fixed = (div_2 - div_1) / period
let start = div_1 - 4 * period
let period_min = 1
let period_max = 0
meas tran co_prev when v(co)=half rise=1 td=$&start
let count = 0
while count < 16
  let count = count + 1
  let from = co_prev + period/2
  meas tran co_next when v(co)=half rise=1 td=$&from
  let co_period = co_next - co_prev
  if (co_next < div_2) and (co_period < period_min)
    let period_min = co_period
  end
  if (co_next < div_2) and (co_period > period_max)
    let period_max = co_period
  end
  let co_prev = co_next
end
let ratio_p0 = period_min / period
let ratio_p1 = period_max / period
meas tran div_fall when v(div)=half fall=1 td=$&div_2
let modout_width_ps = (div_fall - div_2) * 1e12
meas tran div_high max v(div) from=$&div_1 to=$&div_2
meas tran div_low min v(div) from=$&div_1 to=$&div_2
let back = div_2 - period
meas tran clock_before when clock=0 rise=1 td=$&back
let modout_delay_ps = (div_2 - clock_before) * 1e12
meas tran co_c when v(co)=half rise=1 td=$&div_2
let early = co_c - period
meas tran clock_co when clock=0 rise=1 td=$&early
let co_delay_ps = (co_c - clock_co) * 1e12
meas tran co_high_time when v(co)=half fall=1 td=$&co_c
let co_high_ps = (co_high_time - co_c) * 1e12
meas tran idd_div avg i(vmeter_div) from=$&div_1 to=$&div_2
meas tran idd_tap avg i(vmeter_tap) from=$&div_1 to=$&div_2
meas tran idd_tspc avg i(vmeter_tspc) from=$&div_1 to=$&div_2
meas tran cip_max max v(cip) from=$&div_1 to=$&div_2
meas tran cip_min min v(cip) from=$&div_1 to=$&div_2
let tap_swing_v = (cip_max - cip_min) / 2
let idd_div_ma = idd_div * 1000
let idd_tap_ma = idd_tap * 1000
let idd_tspc_ma = idd_tspc * 1000
echo "ratio_fixed = $&ratio_fixed"
echo "ratio_p0 = $&ratio_p0"
echo "ratio_p1 = $&ratio_p1"
echo "modout_width_ps = $&modout_width_ps"
echo "modout_delay_ps = $&modout_delay_ps"
echo "co_delay_ps = $&co_delay_ps"
echo "co_high_ps = $&co_high_ps"
echo "div_high_v = $&div_high"
echo "div_low_v = $&div_low"
echo "tap_swing_v = $&tap_swing_v"
echo "idd_div_ma = $&idd_div_ma"
echo "idd_tap_ma = $&idd_tap_ma"
echo "idd_tspc_ma = $&idd_tspc_ma"

* step N through 24, 25, 26 at the top VCO frequency of the corner
* The slow corner is recognised by its 1.14 V supply and runs at 3.14 GHz, every other corner at 3.07 GHz.
let fchain = 3.07e9
if supply < 1.17
  let fchain = 3.14e9
end
let tchain = 1 / fchain
let fchain_ghz = fchain / 1e9
set tchain = "$&tchain"
set fchain = "$&fchain"
set supply = "$&supply"
echo "div23_cml_tb: chain of real cells at $&fchain_ghz GHz, N stepped 24, 25, 26"
alter @vinp[sin] = [ $supply 0.3 $fchain 0 0 0 ]
alter @vinn[sin] = [ $supply 0.3 $fchain 0 0 180 ]
alter @vstatic[dc] = 0
alter @vhold[dc] = 0
tran 1p 58n 0 6p

* check each division against the counter state from one division earlier
* The cells read p shortly after the div edge, before the counter moves, so a new p acts one division later.
set passed = 0
let tprev = -1
meas tran tprev when v(div)=0.6 rise=2
foreach k 3 4 5
  let tnext = -1
  meas tran tnext when v(div)=0.6 rise=$k
  let ratio = (tnext - tprev) / $tchain
  let nround = floor(ratio + 0.5)
  let nwant = 25 * ($k eq 3) + 26 * ($k eq 4) + 24 * ($k eq 5)
  let good = (tprev gt 0) and (tnext gt tprev) and (abs(ratio - nround) lt 0.05) and (nround eq nwant)
  echo "  division $k ratio $&ratio, expected $&nwant"
  if good
    let sum = $passed + 1
    set passed = "$&sum"
  end
  let tprev = tnext
end
if $passed eq 3
  set chain_ok = 1
else
  set chain_ok = 0
end
echo "chain_ok = $chain_ok"
.endc
.end
