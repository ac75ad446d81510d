* Loop filter testbench

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/bias.sp
.include ../../spice/loopfilter.sp
.option method=trap

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vzero zero 0 0

* bias block with its outputs in diodes
XBufEn en vdd vdd vss sg13g2_buf_2
XBias en vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
XMD0 ib0 ib0 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD3 ib3 ib3 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD4 ib4 ib4 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD5 ib5 ib5 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD6 ib6 ib6 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD7 ib7 ib7 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XMD8 ib8 ib8 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; block diode
XCwLow vlow vss cparasitic c=50f
XCwHigh vhigh vss cparasitic c=50f

* presets from the logic: low from 0 V, high from vlow, low from vhigh
Vpl pl_in 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
Vph ph_in 0 pwl(0 0 3.5u 0 3.5001u {vdd} 5.5u {vdd} 5.5001u 0)
XBufLow preset_low pl_in vdd vss sg13g2_buf_2
XBufHigh preset_high ph_in vdd vss sg13g2_buf_2
XBufOff off zero vdd vss sg13g2_buf_2

* filter under test, varactors as 1.3 pF
XLf cp vtune vlow vhigh preset_low preset_high vss loopfilter
C3 vtune 0 1.3p
* start from an empty filter and a cold bias block
.ic v(xlf.c1)=0 v(cp)=0 v(vtune)=0

* held filter for the leakage sweep
XLeak cpk vtk vlow vhigh off off vss loopfilter
Ck vtk 0 1.3p
Vhold cpk 0 dc 0.6

* filter driven by an ac current, and the ideal network beside it
XAc cpa vta vlow vhigh off off vss loopfilter
Ca vta 0 1.3p
Iac 0 cpa dc 0 ac 1
Rdca cpa hold 1g
Vdca hold 0 0.6
Iaci 0 cpi dc 0 ac 1
Rdci cpi 0 1g
Ri1 cpi c1i 8.2k
Ci1 c1i 0 40p
Ci2 cpi 0 0.5p
Ri3 cpi vti 1k
Ci3 vti 0 1.3p

* kit R1 and C1 unit at this corner
Vrk rk 0 1
XRk rk 0 0 rppd w=2u l=63.2u
Vck ck 0 dc 0 ac 1
XCk ck 0 cap_cmim w=57.7u l=57.7u

.control
set num_threads=1

echo "loopfilter_tb: kit R1 at this corner"
op
let r1kit = -1/i(vrk)
let r1_kohm = r1kit/1e3
echo "r1_kohm = $&r1_kohm"
echo "loopfilter_tb: impedance from cp"
ac dec 100 10k 1g
let pha = 180/pi*cph(v(cpa))
let phi = 180/pi*cph(v(cpi))
meas ac phmax_a max pha
meas ac fm_a max_at pha
meas ac phmax_i max phi
meas ac fm_i max_at phi
let ta = tan((phmax_a+90)*pi/180)
let xa = ta+sqrt(ta*ta+1)
let ti = tan((phmax_i+90)*pi/180)
let xi = ti+sqrt(ti*ti+1)
let zero_mhz = fm_a/xa/1e6
let pole_mhz = fm_a*xa/1e6
let zero_ideal = fm_i/xi/1e6
let pole_ideal = fm_i*xi/1e6
let zero_err = 100*(zero_mhz/zero_ideal-1)
let ickm = mag(i(vck))
meas ac ick find ickm at=1e6
let c1kit = 8*ick/(2*pi*1e6)
let zero_kit = 1/(2*pi*op1.r1kit*c1kit)/1e6
let zero_kit_err = 100*(zero_mhz/zero_kit-1)
let pole_err = 100*(pole_mhz/pole_ideal-1)
echo "zero_mhz = $&zero_mhz"
echo "pole_mhz = $&pole_mhz"
echo "zero_ideal_mhz = $&zero_ideal"
echo "pole_ideal_mhz = $&pole_ideal"
echo "zero_err_pct = $&zero_err"
echo "zero_vs_kit_pct = $&zero_kit_err"
echo "pole_err_pct = $&pole_err"

echo "loopfilter_tb: switch leakage into the held filter"
dc Vhold 0.35 0.8 0.05
let leak = i(vhold)
meas dc leak_min min leak
meas dc leak_max max leak
meas dc leak_mid find leak at=0.6
let leak_pa = 1e12*max(abs(leak_min), abs(leak_max))
let leak_mid_pa = 1e12*leak_mid
echo "leak_pa = $&leak_pa"
echo "leak_mid_pa = $&leak_mid_pa"
meas dc leak_hi find leak at=0.75
let leak_075_pa = 1e12*leak_hi
echo "leak_075_pa = $&leak_075_pa"
meas dc leak_top find leak at=0.8
let leak_080_pa = 1e12*leak_top
echo "leak_080_pa = $&leak_080_pa"

echo "loopfilter_tb: presets, low from 0 V, high from vlow, low from vhigh"
tran 0.5n 8.5u uic
meas tran vlow_end find v(vlow) at=2.95u
meas tran vhigh_end find v(vhigh) at=5.45u
meas tran vlow_end2 find v(vlow) at=7.95u
meas tran edge1 when v(preset_low)=0.6 rise=1
meas tran edge2 when v(preset_high)=0.6 rise=1
meas tran edge3 when v(preset_low)=0.6 rise=2
let err1 = abs(v(vtune)-vlow_end)
let err2 = abs(v(vtune)-vhigh_end)
let err3 = abs(v(vtune)-vlow_end2)
let errc1 = abs(v(xlf.c1)-vlow_end)
let errc2 = abs(v(xlf.c1)-vhigh_end)
meas tran t1 when err1=5m cross=last from=1u to=2.95u
meas tran t2 when err2=5m cross=last from=3.5u to=5.45u
meas tran t3 when err3=5m cross=last from=6u to=7.95u
meas tran tc1 when errc1=5m cross=last from=1u to=2.95u
meas tran tc2 when errc2=5m cross=last from=3.5u to=5.45u
meas tran vlow_dip min v(vlow) from=1u to=2.95u
meas tran vhigh_dip min v(vhigh) from=3.5u to=5.45u
let settle_low_ns = (t1-edge1)*1e9
let settle_high_ns = (t2-edge2)*1e9
let settle_down_ns = (t3-edge3)*1e9
let c1_low_ns = (tc1-edge1)*1e9
let c1_high_ns = (tc2-edge2)*1e9
echo "settle_low_ns = $&settle_low_ns"
echo "settle_high_ns = $&settle_high_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "c1_low_ns = $&c1_low_ns"
echo "c1_high_ns = $&c1_high_ns"
echo "vlow_dip_v = $&vlow_dip"
echo "vhigh_dip_v = $&vhigh_dip"
echo "vtune_low_v = $&vlow_end"
echo "vtune_high_v = $&vhigh_end"
.endc
.end
