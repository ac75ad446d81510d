* Detector and pump static offset
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=8n
.param tref=2n
.param offset=0
.param vout=0.6
.option method=trap

* supplies
* The reference current and the drivers have their own supplies, so vdd carries the detector and pump alone.
Vdd vdd 0 {vdd}
Vddio vddio 0 {vdd}
Vbias vbias 0 {vdd}
Vss vss 0 0
IB vbias ib dc 50u
XCwib ib vss cparasitic c=20f

* reference and a one-period divider pulse through kit inverters
Vrefsrc refsrc 0 pulse({vdd} 0 {tref-50p} 100p 100p {period/2-100p} {period})
Vdivsrc divsrc 0 pulse({vdd} 0 {tref-50p+offset} 100p 100p 220p {period})
Xinvref ref refsrc vddio vss sg13g2_inv_2
Xinvdiv div divsrc vddio vss sg13g2_inv_2
XCwref ref vss cparasitic c=10f
XCwdiv div vss cparasitic c=10f

* enables and trim code 10 through kit buffers
* The pump is on from the operating point, and the detector leaves reset after 0.5 ns.
Vencp encpsrc 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vhigh highsrc 0 {vdd}
Vlow lowsrc 0 0
Xbufencp en_cp encpsrc vddio vss sg13g2_buf_2
Xbufen en_bias highsrc vddio vss sg13g2_buf_2
Xbuft1 icp1 highsrc vddio vss sg13g2_buf_2
Xbuft0 icp0 lowsrc vddio vss sg13g2_buf_2
Xbufpl preset_low lowsrc vddio vss sg13g2_buf_2
Xbufph preset_high lowsrc vddio vss sg13g2_buf_2
Vvhigh vhigh 0 0.8
Vvlow vlow 0 0.4

* detector, pump and loop filter
* Vsense carries the pump output current into the filter.
Xpfd ref div up upb dn dnb en_cp vdd vss pfd
Xcp up upb dn dnb out icp0 icp1 en_bias ib vdd vss chargepump
Vsense out cp 0
Xfilter cp vtune vlow vhigh preset_low preset_high vss loopfilter
XCwvtune vtune vss cparasitic c=30f

.ic v(cp)={vout} v(xfilter.c1)={vout} v(vtune)={vout}

.control
set num_threads=1
let offsets = vector(5)
let offsets[0] = -40
let offsets[1] = -20
let offsets[2] = 0
let offsets[3] = 20
let offsets[4] = 40
let charges = vector(5)
let worst_offset = 0
let worst_charge = 0
let reset_pulse = 0
let failed = 0

* Sweep the divider offset at each tuning voltage
* Each run covers three reference cycles, and the last one, after the pump has settled, is integrated.
* Keep the step at 10 ps or less, because 20 ps moved the zero by up to 2 ps.
foreach vo 0.4 0.6 0.8
  alterparam vout=$vo
  let k = 0
  foreach off -40 -20 0 20 40
    echo "running vout $vo V, divider offset $off ps"
    let offset_s = $off*1e-12
    alterparam offset=$&offset_s
    reset
    tran 1p 25n 0 10p
    let qcycle = 1
    meas tran qcycle integ i(vsense) from=17n to=25n
    if abs(qcycle) gt 1e-12
      echo "charge measure failed"
      let failed = failed + 1
    end
    let qfc = qcycle*1e15
    let charges[k] = qfc
    echo "net charge $&qfc fC"

    * Read the reset pulse at zero offset and mid range
    if $off eq 0
      if $vo eq 0.6
        let half = v(vdd)[0]/2
        let tur = 0
        let tuf = 0
        let tdr = 0
        let tdf = 0
        meas tran tur when v(up)=$&half rise=3
        meas tran tuf when v(up)=$&half fall=3
        meas tran tdr when v(dn)=$&half rise=3
        meas tran tdf when v(dn)=$&half fall=3
        if tur lt 17n or tuf lt 17n or tdr lt 17n or tdf lt 17n
          echo "reset pulse measure failed"
          let failed = failed + 1
        end
        let later = tur
        if tdr gt tur
          let later = tdr
        end
        let earlier = tuf
        if tdf lt tuf
          let earlier = tdf
        end
        let reset_pulse = (earlier - later)*1e12
      end
    end
    let k = k + 1
  end

  * Fit a straight line and find its zero
  let xmean = mean(offsets)
  let ymean = mean(charges)
  let slope = mean((offsets - xmean)*(charges - ymean))/mean((offsets - xmean)^2)
  let zero = xmean - ymean/slope
  let qmid = charges[2]
  echo "vout $vo V: slope $&slope fC/ps, zero at $&zero ps, $&qmid fC at zero offset"
  if slope le 0
    echo "charge does not rise with the divider offset"
    let failed = failed + 1
  end
  if abs(zero) gt abs(worst_offset)
    let worst_offset = zero
  end
  if abs(qmid) gt abs(worst_charge)
    let worst_charge = qmid
  end
end

* Print the figures only when every measure held
if failed eq 0
  let offset_ps = worst_offset
  let charge_fc_at_zero = worst_charge
  let reset_pulse_ps = reset_pulse
  echo "offset_ps = $&offset_ps"
  echo "charge_fc_at_zero = $&charge_fc_at_zero"
  echo "reset_pulse_ps = $&reset_pulse_ps"
else
  echo "$&failed measures failed, no figures"
end
.endc

.end
