* Charge pump testbench

.include corner.spice
.include ../../spice/chargepump.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

* supplies
* The drivers and the reference current have their own sources, so I(VDD) is the pump alone.
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VREF vref 0 {vdd}
IB vref ib dc 50u

* control bits through logic output buffers
VENIN enin 0 dc {vdd}
VT0IN t0in 0 dc 0
VT1IN t1in 0 dc {vdd}
XBEN en enin vdrv 0 sg13g2_buf_2
XBT0 icp0 t0in vdrv 0 sg13g2_buf_2
XBT1 icp1 t1in vdrv 0 sg13g2_buf_2

* up and dn pulses, 150 ps every 8 ns, through inverters
* Each output has its own inverter fed by a complementary source, so up and upb cross without skew.
VAUP aup 0 dc {vdd} pulse({vdd} 0 2n 40p 40p 150p 8n)
VAUPB aupb 0 dc 0 pulse(0 {vdd} 2n 40p 40p 150p 8n)
VADN adn 0 dc {vdd} pulse({vdd} 0 2n 40p 40p 150p 8n)
VADNB adnb 0 dc 0 pulse(0 {vdd} 2n 40p 40p 150p 8n)
XIUP up aup vdrv 0 sg13g2_inv_2
XIUPB upb aupb vdrv 0 sg13g2_inv_2
XIDN dn adn vdrv 0 sg13g2_inv_2
XIDNB dnb adnb vdrv 0 sg13g2_inv_2

* pump
XCP up upb dn dnb out icp0 icp1 en ib vdd 0 chargepump

* loop filter, ideal parts
* RFORCE ties out to VOUT for the dc runs and is opened for the transient.
VSENSE out cp dc 0
R1 cp c1 8.2k
C1 c1 0 40p
C2 cp 0 0.5p
R3 cp vtune 1k
C3 vtune 0 1.3p
VOUT force 0 dc 0.6
RFORCE force cp 1

.ic v(cp)=0.6 v(c1)=0.6 v(vtune)=0.6

.control
set num_threads=1

* quiescent supply current
echo "chargepump_tb: operating point"
op
let idd_ua = -i(vdd)*1e6
print idd_ua
let vsup = v(vdd)
set hi = "$&vsup"

* sweep out with up only
echo "chargepump_tb: up only, out 0.35 to 0.80 V"
alter vaup dc=0
alter vaupb dc=$hi
dc vout 0.35 0.8 0.01
let iup = i(vsense)
set upplot = $curplot

* sweep out with dn only
echo "chargepump_tb: dn only, out 0.35 to 0.80 V"
alter vaup dc=$hi
alter vaupb dc=0
alter vadn dc=0
alter vadnb dc=$hi
dc vout 0.35 0.8 0.01
let idn = -i(vsense)
let iup = {$upplot}.iup
let mm = 200*(iup - idn)/(iup + idn)
let i_up_ua = iup[25]*1e6
let i_dn_ua = idn[25]*1e6
let mismatch_pct = vecmax(abs(mm))
let mismatch_035_pct = mm[0]
let mismatch_080_pct = mm[45]
print i_up_ua i_dn_ua mismatch_pct mismatch_035_pct mismatch_080_pct

* step the trim code at out = 0.6 V, dn first
echo "chargepump_tb: trim codes"
alter vt1in dc=0
dc vout 0.6 0.6 0.1
let i_dn_00_ua = -i(vsense)*1e6
print i_dn_00_ua
alter vt0in dc=$hi
dc vout 0.6 0.6 0.1
let i_dn_01_ua = -i(vsense)*1e6
print i_dn_01_ua
alter vt1in dc=$hi
dc vout 0.6 0.6 0.1
let i_dn_11_ua = -i(vsense)*1e6
print i_dn_11_ua
alter vadn dc=$hi
alter vadnb dc=0
alter vaup dc=0
alter vaupb dc=$hi
dc vout 0.6 0.6 0.1
let i_up_11_ua = i(vsense)*1e6
print i_up_11_ua
alter vt1in dc=0
dc vout 0.6 0.6 0.1
let i_up_01_ua = i(vsense)*1e6
print i_up_01_ua
alter vt0in dc=0
dc vout 0.6 0.6 0.1
let i_up_00_ua = i(vsense)*1e6
print i_up_00_ua

* standby leakage into out, switches open and ib removed
echo "chargepump_tb: standby leakage"
alter vaup dc=$hi
alter vaupb dc=0
alter venin dc=0
alter ib dc=0
dc vout 0.35 0.8 0.05
let ileak = i(vsense)
let leak_na = vecmax(abs(ileak))*1e9
let leak_035_na = ileak[0]*1e9
let leak_080_na = ileak[9]*1e9
let idd_standby_ua = -i(vdd)[0]*1e6
print leak_na leak_035_na leak_080_na idd_standby_ua

* reset-pulse case, both switches on for 150 ps each cycle
echo "chargepump_tb: reset-pulse transient, 4 cycles measured"
alter venin dc=$hi
alter ib dc=50u
alter vt1in dc=$hi
alter rforce=1e12
tran 2p 42n 0 5p
meas tran qsum integ i(vsense) from=9n to=41n
meas tran idd_avg avg i(vdd) from=9n to=41n
meas tran vcp_start find v(cp) at=9n
meas tran vcp_end find v(cp) at=41n
let qnet_fc = qsum/4*1e15
let idd_pulse_ua = -idd_avg*1e6
print qnet_fc idd_pulse_ua vcp_start vcp_end
.endc

.end
