* Divider chain count over a random ratio sequence
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tvco={1/3.14g}
.param t0=1u
.param deven=4n dodd=5n
.option method=trap

* supplies
Vchain vdd_chain 0 {vdd}
Vtap vdd_tap 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* oscillator I phase at 3.14 GHz
* The tank's sine, 0.3 V peak about vdd, reaches the tap through 200 ohm and the tank wire.
Vclkp clkp_src 0 sin({vdd} 0.3 {1/tvco} 0 0 0)
Vclkn clkn_src 0 sin({vdd} 0.3 {1/tvco} 0 0 180)
XRsource_p clkp_src ip vss rppd w=2u l=1.4u  ; 200 ohm
XRsource_n clkn_src in vss rppd w=2u l=1.4u  ; 200 ohm
XCw_ip ip vss cparasitic c=15f
XCw_in in vss cparasitic c=15f

* references and enables
* The tap runs from the start. The chain is held in reset through the operating point and released at 1 ns.
Itap vdd ib_tap dc 50u
Ichain vdd ib_chain dc 50u
Ven_tap en_tap_src 0 dc {vdd}
Ven_chain en_chain_src 0 pwl(0 0 1n 0 1.1n {vdd})
Xbuf_en_tap en_tap en_tap_src vdd vss sg13g2_buf_2
Xbuf_en_chain en_chain en_chain_src vdd vss sg13g2_buf_2

* program bits through the logic's output cells
* p3 p2 = 1 0 for every ratio. p1 p0 carry the sequence: the value for division k changes after divider
* edge k-2 (edge 0 at t0), at deven plus j eighths of a VCO period when k is even and at dodd less j eighths
* when k is odd, with j = (k-2)/2 mod 8. The logic's delay is not tied to the VCO, so the changes cover
* every eighth of its phase and both ends of the window.
Vp3 p3_src 0 dc {vdd}
Vp2 p2_src 0 dc 0
Vp1 p1_src 0 pwl(0 0 {t0+0*tvco+deven+0*tvco/8} 0 {t0+0*tvco+deven+0*tvco/8+100p} {vdd}
+ {t0+24*tvco+dodd-0*tvco/8} {vdd} {t0+24*tvco+dodd-0*tvco/8+100p} 0
+ {t0+173*tvco+dodd-3*tvco/8} 0 {t0+173*tvco+dodd-3*tvco/8+100p} {vdd}
+ {t0+198*tvco+deven+4*tvco/8} {vdd} {t0+198*tvco+deven+4*tvco/8+100p} 0
+ {t0+371*tvco+dodd-7*tvco/8} 0 {t0+371*tvco+dodd-7*tvco/8+100p} {vdd}
+ {t0+396*tvco+deven+0*tvco/8} {vdd} {t0+396*tvco+deven+0*tvco/8+100p} 0
+ {t0+422*tvco+dodd-0*tvco/8} 0 {t0+422*tvco+dodd-0*tvco/8+100p} {vdd}
+ {t0+446*tvco+deven+1*tvco/8} {vdd} {t0+446*tvco+deven+1*tvco/8+100p} 0
+ {t0+497*tvco+deven+2*tvco/8} 0 {t0+497*tvco+deven+2*tvco/8+100p} {vdd}
+ {t0+522*tvco+dodd-2*tvco/8} {vdd} {t0+522*tvco+dodd-2*tvco/8+100p} 0
+ {t0+548*tvco+deven+3*tvco/8} 0 {t0+548*tvco+deven+3*tvco/8+100p} {vdd}
+ {t0+572*tvco+dodd-3*tvco/8} {vdd} {t0+572*tvco+dodd-3*tvco/8+100p} 0
+ {t0+695*tvco+deven+6*tvco/8} 0 {t0+695*tvco+deven+6*tvco/8+100p} {vdd}
+ {t0+745*tvco+deven+7*tvco/8} {vdd} {t0+745*tvco+deven+7*tvco/8+100p} 0
+ {t0+795*tvco+deven+0*tvco/8} 0 {t0+795*tvco+deven+0*tvco/8+100p} {vdd}
+ {t0+820*tvco+dodd-0*tvco/8} {vdd} {t0+820*tvco+dodd-0*tvco/8+100p} 0
+ {t0+870*tvco+dodd-1*tvco/8} 0 {t0+870*tvco+dodd-1*tvco/8+100p} {vdd}
+ {t0+895*tvco+deven+2*tvco/8} {vdd} {t0+895*tvco+deven+2*tvco/8+100p} 0
+ {t0+921*tvco+dodd-2*tvco/8} 0 {t0+921*tvco+dodd-2*tvco/8+100p} {vdd}
+ {t0+945*tvco+deven+3*tvco/8} {vdd} {t0+945*tvco+deven+3*tvco/8+100p} 0
+ {t0+1020*tvco+dodd-4*tvco/8} 0 {t0+1020*tvco+dodd-4*tvco/8+100p} {vdd}
+ {t0+1045*tvco+deven+5*tvco/8} {vdd} {t0+1045*tvco+deven+5*tvco/8+100p} 0
+ {t0+1120*tvco+dodd-6*tvco/8} 0 {t0+1120*tvco+dodd-6*tvco/8+100p} {vdd}
+ {t0+1144*tvco+deven+7*tvco/8} {vdd} {t0+1144*tvco+deven+7*tvco/8+100p} 0
+ {t0+1268*tvco+dodd-1*tvco/8} 0 {t0+1268*tvco+dodd-1*tvco/8+100p} {vdd}
+ {t0+1319*tvco+dodd-2*tvco/8} {vdd} {t0+1319*tvco+dodd-2*tvco/8+100p} 0
+ {t0+1369*tvco+dodd-3*tvco/8} 0 {t0+1369*tvco+dodd-3*tvco/8+100p} {vdd}
+ {t0+1419*tvco+dodd-4*tvco/8} {vdd} {t0+1419*tvco+dodd-4*tvco/8+100p} 0
+ {t0+1470*tvco+dodd-5*tvco/8} 0 {t0+1470*tvco+dodd-5*tvco/8+100p} {vdd}
+ {t0+1494*tvco+deven+6*tvco/8} {vdd} {t0+1494*tvco+deven+6*tvco/8+100p} 0
+ {t0+1520*tvco+dodd-6*tvco/8} 0 {t0+1520*tvco+dodd-6*tvco/8+100p} {vdd})
Vp0 p0_src 0 pwl(0 0 {t0+50*tvco+deven+1*tvco/8} 0 {t0+50*tvco+deven+1*tvco/8+100p} {vdd}
+ {t0+74*tvco+dodd-1*tvco/8} {vdd} {t0+74*tvco+dodd-1*tvco/8+100p} 0
+ {t0+99*tvco+deven+2*tvco/8} 0 {t0+99*tvco+deven+2*tvco/8+100p} {vdd}
+ {t0+173*tvco+dodd-3*tvco/8} {vdd} {t0+173*tvco+dodd-3*tvco/8+100p} 0
+ {t0+198*tvco+deven+4*tvco/8} 0 {t0+198*tvco+deven+4*tvco/8+100p} {vdd}
+ {t0+224*tvco+dodd-4*tvco/8} {vdd} {t0+224*tvco+dodd-4*tvco/8+100p} 0
+ {t0+273*tvco+dodd-5*tvco/8} 0 {t0+273*tvco+dodd-5*tvco/8+100p} {vdd}
+ {t0+297*tvco+deven+6*tvco/8} {vdd} {t0+297*tvco+deven+6*tvco/8+100p} 0
+ {t0+322*tvco+dodd-6*tvco/8} 0 {t0+322*tvco+dodd-6*tvco/8+100p} {vdd}
+ {t0+371*tvco+dodd-7*tvco/8} {vdd} {t0+371*tvco+dodd-7*tvco/8+100p} 0
+ {t0+446*tvco+deven+1*tvco/8} 0 {t0+446*tvco+deven+1*tvco/8+100p} {vdd}
+ {t0+497*tvco+deven+2*tvco/8} {vdd} {t0+497*tvco+deven+2*tvco/8+100p} 0
+ {t0+598*tvco+deven+4*tvco/8} 0 {t0+598*tvco+deven+4*tvco/8+100p} {vdd}
+ {t0+622*tvco+dodd-4*tvco/8} {vdd} {t0+622*tvco+dodd-4*tvco/8+100p} 0
+ {t0+771*tvco+dodd-7*tvco/8} 0 {t0+771*tvco+dodd-7*tvco/8+100p} {vdd}
+ {t0+795*tvco+deven+0*tvco/8} {vdd} {t0+795*tvco+deven+0*tvco/8+100p} 0
+ {t0+846*tvco+deven+1*tvco/8} 0 {t0+846*tvco+deven+1*tvco/8+100p} {vdd}
+ {t0+870*tvco+dodd-1*tvco/8} {vdd} {t0+870*tvco+dodd-1*tvco/8+100p} 0
+ {t0+971*tvco+dodd-3*tvco/8} 0 {t0+971*tvco+dodd-3*tvco/8+100p} {vdd}
+ {t0+1020*tvco+dodd-4*tvco/8} {vdd} {t0+1020*tvco+dodd-4*tvco/8+100p} 0
+ {t0+1071*tvco+dodd-5*tvco/8} 0 {t0+1071*tvco+dodd-5*tvco/8+100p} {vdd}
+ {t0+1095*tvco+deven+6*tvco/8} {vdd} {t0+1095*tvco+deven+6*tvco/8+100p} 0
+ {t0+1170*tvco+dodd-7*tvco/8} 0 {t0+1170*tvco+dodd-7*tvco/8+100p} {vdd}
+ {t0+1219*tvco+dodd-0*tvco/8} {vdd} {t0+1219*tvco+dodd-0*tvco/8+100p} 0
+ {t0+1244*tvco+deven+1*tvco/8} 0 {t0+1244*tvco+deven+1*tvco/8+100p} {vdd}
+ {t0+1268*tvco+dodd-1*tvco/8} {vdd} {t0+1268*tvco+dodd-1*tvco/8+100p} 0
+ {t0+1419*tvco+dodd-4*tvco/8} 0 {t0+1419*tvco+dodd-4*tvco/8+100p} {vdd}
+ {t0+1445*tvco+deven+5*tvco/8} {vdd} {t0+1445*tvco+deven+5*tvco/8+100p} 0
+ {t0+1494*tvco+deven+6*tvco/8} 0 {t0+1494*tvco+deven+6*tvco/8+100p} {vdd}
+ {t0+1520*tvco+dodd-6*tvco/8} {vdd} {t0+1520*tvco+dodd-6*tvco/8+100p} 0)
Xbuf_p0 p0 p0_src vdd vss sg13g2_buf_2
Xbuf_p1 p1 p1_src vdd vss sg13g2_buf_2
Xbuf_p2 p2 p2_src vdd vss sg13g2_buf_2
Xbuf_p3 p3 p3_src vdd vss sg13g2_buf_2

* tap buffer and chain
Xtap ip in tapp tapn en_tap ib_tap vdd_tap vss cml_buffer
Xdiv0 tapp tapn p0 mod1 div clk1 en_chain en_tap ib_chain vdd_chain vss div23_cml
Xdiv1 clk1 clk2 p1 mod2 mod1 en_chain vdd_chain vss div23_tspc
Xdiv2 clk2 clk3 p2 mod3 mod2 en_chain vdd_chain vss div23_tspc
Xdiv3 clk3 clk4 p3 vdd_chain mod3 en_chain vdd_chain vss div23_tspc
XCw_clk1 clk1 vss cparasitic c=20f
XCw_mod1 mod1 vss cparasitic c=5f

* divider output to detector and sampler
* The inverters match the gate widths on div of pfd (7 um) and sampler (0.45 um, long).
XCw_div div vss cparasitic c=10f
Xload_pfd pfd_div div vdd vss sg13g2_inv_4
Xload_sampler sampler_div div vdd vss sg13g2_inv_1

.control
set num_threads=1
let tv = 1/3.14e9
let tstep_max = tv/20
* ratio sequence, 64 draws of random.Random(1).choice((24, 25, 26)) in Python
compose ratios values 24 26 24 25 24 25 25 25 26 25 24 24 25 24 25 25 26 24 26 25 25 26 24 26 24 25 24 24 24 26 26 24 25 26 24 25 26 24 26 24 25 25 26 24 25 24 26 24 25 25 24 25 26 26 24 24 26 26 25 24 26 25 26 26

* find edge 0, the first divider edge after 14 ns
* Vectors made after a tran stay in its plot, so the figures pass to the next run as variables.
echo "divider: settling run with the first ratio held"
tran 1p 24n 0 $&tstep_max
let half = v(vdd)[0]/2
set half = "$&half"
let start_edge = -1
meas tran start_edge when v(div)=$half rise=1 td=14n
set start_edge = "$&start_edge"
let tstop = start_edge + mean(ratios) * length(ratios) * tv + 0.5n
set tstop = "$&tstop"
let divisions = length(ratios)
set divisions = "$&divisions"
set miscounts_late = "$&divisions"
set miscounts_early = "$&divisions"

* count every division of the sequence, once with p changed 4.0 to 5.0 ns after the divider edge
* and once 1.9 to 3.0 ns after it, the logic's own delay
if start_edge > 0
  alterparam t0=$start_edge
  foreach pass 0 1
    if $pass = 0
      alterparam deven=4n
      alterparam dodd=5n
      set window = late
    else
      alterparam deven=1.9n
      alterparam dodd=3.0n
      set window = early
    end
    reset
    echo "divider: sequence run, $window p changes, edge 0 at $start_edge s"
    tran 1p $tstop 0 $&tstep_max
    let miscounts = 0
    let edge_prev = $start_edge
    let k = 0
    while k < length(ratios)
      let from = edge_prev + 20p
      let edge_time = -1
      meas tran edge_time when v(div)=$half rise=1 td=$&from
      let periods = (edge_time - edge_prev) / tv
      if (edge_time < 0) or (abs(periods - ratios[k]) > 0.25)
        let miscounts = miscounts + 1
        let number = k + 1
        let ratio_now = ratios[k]
        echo "  division $&number: $&periods periods, programmed $&ratio_now"
      end
      if edge_time > 0
        let edge_prev = edge_time
      end
      let k = k + 1
    end
    if $pass = 0
      set miscounts_late = "$&miscounts"
    else
      set miscounts_early = "$&miscounts"
    end
  end
end
let miscounts_total = $miscounts_late + $miscounts_early
let divisions_total = 2 * $divisions
echo "miscounts_late = $miscounts_late"
echo "miscounts_early = $miscounts_early"
echo "miscounts = $&miscounts_total"
echo "divisions = $&divisions_total"
.endc

.end
