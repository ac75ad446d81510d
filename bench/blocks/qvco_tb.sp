* QVCO testbench

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/coil.sp
.include ../../spice/qvco.sp

.param band=8 vt=0.575 lead=1 fkick=3.1e9 ikick=1m tkick=3n
.option method=trap

* Supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vdd}

* Bias and tuning
Iib vddl ib 50u
Vtune vtsrc 0 {vt}
Rtune vtsrc vtune 1k

* Band and enable through kit buffers
Vb0 bs0 0 {vdd*(band-2*floor(band/2))}
Vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bs2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 bs3 0 {vdd*floor(band/8)}
Ven ens 0 {vdd}
Xbuf0 b0 bs0 vddd 0 sg13g2_buf_2
Xbuf1 b1 bs1 vddd 0 sg13g2_buf_2
Xbuf2 b2 bs2 vddd 0 sg13g2_buf_2
Xbuf3 b3 bs3 vddd 0 sg13g2_buf_2
Xbufen en ens vddd 0 sg13g2_buf_2

Xvco ip in qp qn vtune b0 b1 b2 b3 en ib vdd 0 qvco

* Start-up kick in the chosen sequence
Bki in ip I = ikick*sin(2*pi*fkick*time)*(time < tkick)
Bkq qn qp I = ikick*sin(2*pi*fkick*time - (2*lead - 1)*pi/2)*(time < tkick)

* Buffer input stand-in
XMbi1 ol1 ip bt1 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=9.36u pd=9.52u
XMbi2 ol2 in bt1 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=9.36u pd=9.52u
XMbq1 ol3 qp bt2 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=9.36u pd=9.52u
XMbq2 ol4 qn bt2 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=9.36u pd=9.52u
XRl1 vddl ol1 0 rppd w=2u l=3u
XRl2 vddl ol2 0 rppd w=2u l=3u
XRl3 vddl ol3 0 rppd w=2u l=3u
XRl4 vddl ol4 0 rppd w=2u l=3u
Ibt1 bt1 0 1m
Ibt2 bt2 0 1m
XCwi1 ip 0 cparasitic c=10f
XCwi2 in 0 cparasitic c=10f
XCwq1 qp 0 cparasitic c=10f
XCwq2 qn 0 cparasitic c=10f

.control
set num_threads=1
echo qvco bench: start

* List the points (lead 1 starts with I leading, 0 forces Q leading for 6 ns)
compose pband values 8 8 8 8
compose pvt values 0.575 0.575 0.35 0.8
compose plead values 1 0 1 1
let npoint = length(pband)
let fpoint = vector(npoint)
let k = 0
while k < npoint
  let bandv = pband[k]
  let vtv = pvt[k]
  let leadv = plead[k]
  let idx = k + 1
  alterparam band = $&bandv
  alterparam vt = $&vtv
  alterparam lead = $&leadv

  * Hold the Q-leading start at full amplitude, then let go
  if leadv = 0
    alterparam ikick = 4m
    alterparam tkick = 6n
    let tstop = 25n
  else
    alterparam ikick = 1m
    alterparam tkick = 3n
    let tstop = 20n
  end
  let tfrom = tstop - 8n
  reset
  echo qvco bench: point $&idx band $&bandv vtune $&vtv lead $&leadv
  tran 6.5p $&tstop 0 6.5p

  * Measure 20 cycles of the last 8 ns
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran tir1 when vi=0 rise=1 from=$&tfrom
  meas tran tir2 when vi=0 rise=21 from=$&tfrom
  let period = (tir2 - tir1)/20
  meas tran tqr when vq=0 rise=1 from=$&tir1
  meas tran tif when vi=0 fall=1 from=$&tir1
  meas tran tqf when vq=0 fall=1 from=$&tir1
  meas tran vmax max v(ip) from=$&tir1 to=$&tir2
  meas tran vmin min v(ip) from=$&tir1 to=$&tir2
  meas tran iavg avg i(Vdd) from=$&tir1 to=$&tir2

  * Report Q relative to I and the worst of the four spacings
  let fosc = 1e-9/period
  let iq = 360*(tqr - tir1)/period
  let err = vector(3)
  let err[0] = abs(iq - 90)
  let err[1] = abs(360*(tif - tir1)/period - 180)
  let err[2] = abs(360*(tqf - tir1)/period - 270)
  let iqerr = vecmax(err)
  let amp = (vmax - vmin)/2
  let idd = -iavg*1e3
  echo band_p$&idx = $&bandv
  echo vtune_p$&idx = $&vtv
  echo lead_p$&idx = $&leadv
  echo fosc_ghz_p$&idx = $&fosc
  echo iq_deg_p$&idx = $&iq
  echo iq_err_deg_p$&idx = $&iqerr
  echo amp_v_p$&idx = $&amp
  echo idd_ma_p$&idx = $&idd

  * Keep figures outside the plot, which is destroyed below
  set fosc_$&idx = "$&fosc"
  set iq_$&idx = "$&iq"
  set iqerr_$&idx = "$&iqerr"
  set amp_$&idx = "$&amp"
  set idd_$&idx = "$&idd"
  destroy tran1
  let k = k + 1
end

* Summarize the nominal point, the Q-leading start and the gain
echo fosc_ghz = $fosc_1
echo iq_deg = $iq_1
echo iq_err_deg = $iqerr_1
echo amp_v = $amp_1
echo idd_ma = $idd_1
echo iq_deg_qstart = $iq_2
echo iq_err_deg_qstart = $iqerr_2
let kvco = 1e3*($fosc_4 - $fosc_3)/0.45
let klow = 1e3*($fosc_1 - $fosc_3)/0.225
let khigh = 1e3*($fosc_4 - $fosc_1)/0.225
echo kvco_mhz_v = $&kvco
echo kvco_low_mhz_v = $&klow
echo kvco_high_mhz_v = $&khigh
echo qvco bench: done
.endc

.end
