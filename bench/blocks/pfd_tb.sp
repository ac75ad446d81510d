* PFD testbench

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/pfd.sp

.param period=8n
.param tref=2n
.param offset=0
.option method=trap

* Supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vdd}
Vss vss 0 0

* Reference and divider through kit inverters
Vrefsrc refsrc 0 pulse({vdd} 0 {tref-50p} 100p 100p {period/2-100p} {period})
Vdivsrc divsrc 0 pulse({vdd} 0 {tref-50p+offset} 100p 100p 220p {period})
Xinvref ref refsrc vddio vss sg13g2_inv_2
Xinvdiv div divsrc vddio vss sg13g2_inv_2
XCwref ref vss cparasitic c=10f
XCwdiv div vss cparasitic c=10f

* Enable through a kit buffer
Vensrc ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
Xbufen en ensrc vddio vss sg13g2_buf_2

Xpfd ref div up upb dn dnb en vdd vss pfd

* Pump switch gates and wires
* Each output sees the gate of its pump switch or dummy, with the sizes of spice/chargepump.sp.
XMLup vdd up vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; up dummy switch
XMLupb vdd upb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; up switch
XMLdn vss dn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; dn switch
XMLdnb vss dnb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; dn dummy switch
XCwup up vss cparasitic c=8f
XCwupb upb vss cparasitic c=8f
XCwdn dn vss cparasitic c=8f
XCwdnb dnb vss cparasitic c=8f

.control
set num_threads=1

* Run in lock, measure on the second edge
echo "running offset 0"
tran 1p 10.6n 0 2p
let half = v(vdd)[0]/2
meas tran tur when v(up)=$&half rise=2
meas tran tuf when v(up)=$&half fall=2
meas tran tdr when v(dn)=$&half rise=2
meas tran tdf when v(dn)=$&half fall=2
meas tran tubf when v(upb)=$&half fall=2
meas tran tdbf when v(dnb)=$&half fall=2
meas tran idd avg i(Vdd) from=1.9n to=9.9n
let later = tur
if tdr gt tur
  let later = tdr
end
let earlier = tuf
if tdf lt tuf
  let earlier = tdf
end
let reset_ps = (earlier - later)*1e12
let up_width_ps = (tuf - tur)*1e12
let dn_width_ps = (tdf - tdr)*1e12
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
let up_dn_skew_ps = (tur - tdr)*1e12
let upb_dn_skew_ps = (tubf - tdr)*1e12
let up_upb_skew_ps = (tubf - tur)*1e12
let dn_dnb_skew_ps = (tdbf - tdr)*1e12
let idd_ua = -idd*1e6
echo "reset_ps = $&reset_ps"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
echo "upb_dn_skew_ps = $&upb_dn_skew_ps"
echo "up_upb_skew_ps = $&up_upb_skew_ps"
echo "dn_dnb_skew_ps = $&dn_dnb_skew_ps"
echo "idd_ua = $&idd_ua"

* Sweep phase offsets of both signs
foreach off 200 20 5 -5 -20 -200
  echo "running offset $off ps"
  let offset_s = $off*1e-12
  alterparam offset=$&offset_s
  reset
  tran 1p 3.2n 0 2p
  let half = v(vdd)[0]/2
  meas tran tur when v(up)=$&half rise=1
  meas tran tuf when v(up)=$&half fall=1
  meas tran tdr when v(dn)=$&half rise=1
  meas tran tdf when v(dn)=$&half fall=1
  let up_width_ps = (tuf - tur)*1e12
  let dn_width_ps = (tdf - tdr)*1e12
  let net_ps = up_width_ps - dn_width_ps
  echo "offset_ps = $off"
  echo "up_width_ps = $&up_width_ps"
  echo "dn_width_ps = $&dn_width_ps"
  echo "net_ps = $&net_ps"
end

* Hold reset with en low
echo "running en low"
alterparam offset=100p
reset
alter @Vensrc[pwl] = [ 0 0 10n 0 ]
tran 1p 3.2n 0 2p
meas tran upmax max v(up) from=1.5n to=3.2n
meas tran dnmax max v(dn) from=1.5n to=3.2n
echo "en_low_up_max_v = $&upmax"
echo "en_low_dn_max_v = $&dnmax"
.endc

.end
