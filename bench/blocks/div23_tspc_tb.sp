* TSPC divider chain testbench

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/div23_tspc.sp

.option method=trap noinit klu

* supplies, the first cell on its own
Vdd vdd 0 {vdd}
Vdiv1 vdd1 0 {vdd}
Vdiv2 vdd2 0 {vdd}

* input clock at f_vco/2 through a kit gate
* The clock is held low while en is low, as the CML cell holds its co in the chain. en rises early in a
* low phase of ci1, about 240 ps before its next rising edge.
Vclk clk_src 0 pulse({vdd} 0 0 100p 100p 177.8p 555.6p)
Xdrv ci1 clk_src en vdd 0 sg13g2_and2_2
XCw1 ci1 0 cparasitic c=5f

* enable through a logic buffer
Ven en_src 0 pwl(0 0 1.111n 0 1.211n {vdd} 100n {vdd})
Xben en en_src vdd 0 sg13g2_buf_2

* program bits, a static level xor a two-bit counter on the chain output
Vs1 s1_src 0 dc 0
Vs2 s2_src 0 dc 0
Vs3 s3_src 0 dc 0
Vmode mode_src 0 dc 0
Aadc [s1_src s2_src s3_src mode_src modout1] [s1 s2 s3 mode out] adc
Ainv mode modeb inv
Aff0 q0b out null modeb q0 q0b ff
Axor1 [q1 q0] d1 xor
Aff1 d1 out null modeb q1 q1b ff
Axor2 [s1 q0] p1_d xor
Axor3 [s2 q0] p2_d xor
Axor4 [s3 q1] p3_d xor
Adac [p1_d p2_d p3_d] [p1_src p2_src p3_src] dac
Xbp1 p1 p1_src vdd 0 sg13g2_buf_2
Xbp2 p2 p2_src vdd 0 sg13g2_buf_2
Xbp3 p3 p3_src vdd 0 sg13g2_buf_2

* The counter moves p 3.6 ns after each output edge, after the last cell has read it and before the first read of the next division.
.model adc adc_bridge(in_low=0.5 in_high=0.6 rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=3.6n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* chain of three cells, last modin tied high
X1 ci1 co1 p1 mod12 modout1 en vdd1 0 div23_tspc
X2 co1 co2 p2 mod23 mod12 en vdd2 0 div23_tspc
X3 co2 co3 p3 vdd2 mod23 en vdd2 0 div23_tspc

* modin load of the CML cell, and the last co
Xload mod_load modout1 vdd 0 sg13g2_inv_2
XCw2 modout1 0 cparasitic c=5f
XCw3 co3 0 cparasitic c=5f

.control
set num_threads=1
echo "div23_tspc_tb: operating point"
op
let vsupply = v(vdd)
set vs = "$&vsupply"
let vh = vsupply/2
set vhalf = "$&vh"

* run the ratio sequence 8, 11, 12, 15 at 1.8 GHz with p changed by the counter
echo "div23_tspc_tb: ratio sequence at 1.8 GHz, p changed after every output edge"
let tin = 1/1.8e9
set tin = "$&tin"
alter vmode dc = $vs
tran 2p 31.5n 0 5p
set ratio_ok = 1
set seen = 0
let tfirst = -1
meas tran tfirst when v(modout1)=$vhalf rise=1
let tprev = tfirst
let nprev = 0
foreach k 2 3 4 5
  let tnext = -1
  meas tran tnext when v(modout1)=$vhalf rise=$k
  let ratio = (tnext - tprev)/$tin
  let nround = floor(ratio + 0.5)
  let nwant = 8*(nprev eq 15) + 11*(nprev eq 8) + 12*(nprev eq 11) + 15*(nprev eq 12)
  let bad = (tprev le 0) or (tnext le tprev) or (abs(ratio - nround) gt 0.05)
  let bad = bad or ((nprev gt 0) and (nround ne nwant))
  let bad = bad or ((nround ne 8) and (nround ne 11) and (nround ne 12) and (nround ne 15))
  echo "  division $k ratio $&ratio"
  if bad
    set ratio_ok = 0
  end
  let seen = $seen + (nround eq 8) + (nround eq 11) + (nround eq 15)
  set seen = "$&seen"
  let nprev = nround
  let tprev = tnext
end
if $seen lt 3
  set ratio_ok = 0
end
echo "ratio_ok = $ratio_ok"

* measure timing of the first cell against its clock
let tco = -1
meas tran tco when v(co1)=$vhalf rise=20
let tfrom = tco - $tin
meas tran co_delay trig v(ci1) val=$vhalf rise=1 td=$&tfrom targ v(co1) val=$vhalf rise=1 td=$&tfrom
meas tran co_high trig v(co1) val=$vhalf rise=1 td=$&tfrom targ v(co1) val=$vhalf fall=1 td=$&tfrom
let tmod = -1
meas tran tmod when v(modout1)=$vhalf rise=3
let tfrom = tmod - $tin
meas tran modout_delay trig v(ci1) val=$vhalf rise=1 td=$&tfrom targ v(modout1) val=$vhalf rise=1 td=$&tfrom
meas tran modout_width trig v(modout1) val=$vhalf rise=1 td=$&tfrom targ v(modout1) val=$vhalf fall=1 td=$&tfrom
meas tran modout_lag trig v(co1) val=$vhalf fall=1 td=$&tfrom targ v(modout1) val=$vhalf rise=1 td=$&tfrom
let co_delay_ps = co_delay*1e12
let co_high_ps = co_high*1e12
let modout_delay_ps = modout_delay*1e12
let modout_width_ps = modout_width*1e12
let modout_lag_ps = modout_lag*1e12
echo "co_delay_ps = $&co_delay_ps"
echo "co_high_ps = $&co_high_ps"
echo "modout_delay_ps = $&modout_delay_ps"
echo "modout_width_ps = $&modout_width_ps"
echo "modout_after_co_fall_ps = $&modout_lag_ps"

* measure supply current running and in reset
meas tran i1 avg i(vdiv1) from=$&tfirst to=$&tnext
meas tran i2 avg i(vdiv2) from=$&tfirst to=$&tnext
meas tran ioff1 avg i(vdiv1) from=0.2n to=0.9n
meas tran ioff2 avg i(vdiv2) from=0.2n to=0.9n
meas tran co_reset max v(co1) from=0.2n to=0.9n
meas tran mod_reset min v(modout1) from=0.2n to=0.9n
let idd_ua = -(i1 + i2)*1e6
let idd_first_ua = -i1*1e6
let idd_off_ua = -(ioff1 + ioff2)*1e6
let reset_ok = (co_reset lt 0.05) and (mod_reset gt $vs - 0.05)
echo "idd_ua = $&idd_ua"
echo "idd_first_ua = $&idd_first_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "reset_ok = $&reset_ok"

* restart twice from reset, en rising at the same clock phase (12 input periods apart)
* modout is high in reset, so the first edge after each release is its first rise after it falls.
echo "div23_tspc_tb: restart from reset"
alter vmode dc = 0
alter @ven[pwl] = [ 0 0 1.111n 0 1.211n $vs 6.2n $vs 6.3n 0 7.778n 0 7.878n $vs 100n $vs ]
tran 2p 12.6n 0 10p
let first1 = -1
let first2 = -1
meas tran fall1 when v(modout1)=$vhalf fall=1 td=1.111n
meas tran fall2 when v(modout1)=$vhalf fall=1 td=7.778n
meas tran first1 when v(modout1)=$vhalf rise=1 td=$&fall1
meas tran first2 when v(modout1)=$vhalf rise=1 td=$&fall2
let restart_diff_ps = abs((first2 - 7.778n) - (first1 - 1.111n))*1e12
let restart_ok = (first1 gt 1.111n) and (first1 lt 6.2n) and (first2 gt 7.778n) and (restart_diff_ps lt 5)
echo "restart_diff_ps = $&restart_diff_ps"
echo "restart_ok = $&restart_ok"

* search the highest input frequency that still divides by 15
echo "div23_tspc_tb: fmax search, p3 p2 p1 = 1 1 1"
alter vs1 dc = $vs
alter vs2 dc = $vs
alter vs3 dc = $vs
alter @ven[pwl] = [ 0 0 0.3n 0 0.4n $vs 100n $vs ]
set flow = 1.2e9
set fhigh = 6.0e9
foreach step 1 2 3 4 5
  let fin = sqrt($flow*$fhigh)
  set fin = "$&fin"
  let per = 1/fin
  let edge = min(100p, per/4)
  let width = per/2 - edge
  let tstop = 1n + 34*per
  let tmax = per/50
  alter @vclk[pulse] = [ 0 $vs 0 $&edge $&edge $&width $&per ]
  tran 1p $&tstop 0 $&tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(modout1)=$vhalf rise=1
  meas tran t2 when v(modout1)=$vhalf rise=2
  let ratio = (t2 - t1)*$fin
  let fghz = $fin/1e9
  let pass = (t1 gt 0) and (t2 gt t1) and (abs(ratio - 15) lt 0.05)
  if pass
    echo "  $&fghz GHz divides by 15"
    set flow = $fin
  else
    echo "  $&fghz GHz fails"
    set fhigh = $fin
  end
end
let fmax_ghz = $flow/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
