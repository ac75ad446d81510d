* Bias testbench

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/bias.sp
* Damp trap slightly because it rings on the diode branch currents after the fast enable edge,
* and the ringing alone would hold the wake reading above 2% for a microsecond.
.option method=trap xmu=0.45

* supply ramp and enable
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vss vss 0 0
Venin enin 0 dc {vdd} pwl(0 0 100n {vdd} 3u {vdd} 3.0001u 0 5u 0 5.0001u {vdd})
XBufEn en enin vdd vss sg13g2_buf_2

* block
XBias en vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias

* diode loads, one per output
Vs0 ib0 d0 0
XMD0 d0 d0 vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; QVCO-like diode, 0.75 V at typ
Vs1 ib1 d1 0
XMD1 d1 d1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 0.56 V at typ
Vs2 ib2 d2 0
XMD2 d2 d2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 0.56 V at typ
Vs3 ib3 d3 0
XMD3 d3 d3 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 0.56 V at typ
Vs4 ib4 d4 0
XMD4 d4 d4 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 0.56 V at typ
Vs5 ib5 d5 0
XMD5 d5 d5 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 0.56 V at typ
Vs6 ib6 d6 0
XMD6 d6 d6 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 0.56 V at typ
Vs7 ib7 d7 0
XMD7 d7 d7 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; low-Vgs diode, 0.4 V at typ
Vs8 ib8 0 dc 0.55

* wires to the blocks
XCwLow vlow vss cparasitic c=50f
XCwHigh vhigh vss cparasitic c=50f

* preset loads, 40 pF through 1.5 kOhm from the far level at 2.52 us
* The loads are connected by ideal switches so that both buffers start from a full swing.
Vpreset preset 0 dc 0 pwl(0 0 2.02u 0 2.0201u 1)
SLow vlow plow preset 0 presetswitch
RLow plow clow 1.5k
CLow clow 0 40p
SHigh vhigh phigh preset 0 presetswitch
RHigh phigh chigh 1.5k
CHigh chigh 0 40p
.model presetswitch sw vt=0.5 vh=0 ron=1 roff=1e12
.ic v(clow)=0.8 v(chigh)=0.4

* kit R1 at this corner
Vr1 rr1 0 1
XRR1 rr1 0 0 rppd w=2u l=63.2u

.control
set num_threads=1

echo "bias_tb: output compliance of ib8"
op
let vddnom = v(vdd)
let r1 = -1/i(vr1)
dc Vs8 0.2 1.1 0.01
meas dc i55 find i(vs8) at=0.55
let lim = 0.98*i55
meas dc ib_compliance_v when i(vs8)=lim cross=last
echo "ib_compliance_v = $&ib_compliance_v"

echo "bias_tb: vdd ramp, en low at 3 us, en high at 5 us"
tran 0.5n 7u
let isum = i(vs0)+i(vs1)+i(vs2)+i(vs3)+i(vs4)+i(vs5)+i(vs6)+i(vs7)+i(vs8)
meas tran ib0_on avg i(vs0) from=1.9u to=2.0u
meas tran ib1_on avg i(vs1) from=1.9u to=2.0u
meas tran ib7_on avg i(vs7) from=1.9u to=2.0u
meas tran ib8_on avg i(vs8) from=1.9u to=2.0u
meas tran ib_all avg isum from=1.9u to=2.0u
meas tran vlow_v avg v(vlow) from=1.9u to=2.0u
meas tran vhigh_v avg v(vhigh) from=1.9u to=2.0u
meas tran idd avg i(vdd) from=1.9u to=2.0u
meas tran idd_sleep avg i(vdd) from=4.8u to=5u
meas tran ib_sleep avg isum from=4.8u to=5u
meas tran ib0_wake avg i(vs0) from=6.9u to=7u
let err0 = abs(i(vs0)/ib0_on-1)
meas tran t_ramp when err0=0.02 cross=last from=0 to=2.0u
meas tran t_wake when err0=0.02 cross=last from=5u to=6.9u
meas tran t_low when v(vlow)=0.98*vlow_v cross=last from=0 to=2.0u
meas tran t_high when v(vhigh)=0.98*vhigh_v cross=last from=0 to=2.0u
let errlow = abs(v(clow)-vlow_v)
let errhigh = abs(v(chigh)-vhigh_v)
meas tran t_load_low when errlow=0.01 cross=last from=2.02u to=2.99u
meas tran t_load_high when errhigh=0.01 cross=last from=2.02u to=2.99u

let ib_ua = ib_all/9*1e6
let ib0_ua = ib0_on*1e6
let ib1_ua = ib1_on*1e6
let ib7_ua = ib7_on*1e6
let ib8_ua = ib8_on*1e6
let ib_ideal_ua = 50*(op1.vddnom/1.2)*(8.2e3/op1.r1)
let ib_vs_ideal_pct = 100*(ib_ua/ib_ideal_ua-1)
let icp_r1_over_vdd = 4*ib_ua*1e-6*op1.r1/op1.vddnom
let idd_ua = -idd*1e6
let power_uw = idd_ua*op1.vddnom
let idd_sleep_ua = -idd_sleep*1e6
let ib_sleep_na = ib_sleep*1e9
let startup_ns = t_ramp*1e9
let wake_ns = (t_wake-5.0001u)*1e9
let vref_ns = max(t_low, t_high)*1e9
let preset_low_ns = (t_load_low-2.0201u)*1e9
let preset_high_ns = (t_load_high-2.0201u)*1e9
let startup_ok = (startup_ns lt 500)*(wake_ns lt 500)*(abs(ib0_wake/ib0_on-1) lt 0.01)*(abs(ib_vs_ideal_pct) lt 5)*(ib_sleep_na lt 200)
echo "ib_ua = $&ib_ua"
echo "ib0_ua = $&ib0_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib7_ua = $&ib7_ua"
echo "ib8_ua = $&ib8_ua"
echo "ib_ideal_ua = $&ib_ideal_ua"
echo "ib_vs_ideal_pct = $&ib_vs_ideal_pct"
echo "icp_r1_over_vdd = $&icp_r1_over_vdd"
echo "vlow_v = $&vlow_v"
echo "vhigh_v = $&vhigh_v"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "ib_sleep_na = $&ib_sleep_na"
echo "startup_ns = $&startup_ns"
echo "wake_ns = $&wake_ns"
echo "vref_settle_ns = $&vref_ns"
echo "preset_low_ns = $&preset_low_ns"
echo "preset_high_ns = $&preset_high_ns"
echo "startup_ok = $&startup_ok"
.endc
.end
