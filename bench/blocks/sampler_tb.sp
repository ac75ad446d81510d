* Sampler testbench

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/sampler.sp

.param period=8n
.param tclk=1n
.param offset=0
.param start=0
.param code=32
.option method=trap

* Supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vdd}
Vss vss 0 0

* Clock and divider through kit inverters
Vclksrc clksrc 0 pulse({vdd} 0 {tclk-50p} 100p 100p {period/2-100p} {period})
Vdivsrc divsrc 0 pulse({vdd} 0 {tclk-50p+offset} 100p 100p 220p {period})
Xinvclk clk clksrc vddio vss sg13g2_inv_2
Xinvdiv div divsrc vddio vss sg13g2_inv_2
XCwclk clk vss cparasitic c=10f
XCwdiv div vss cparasitic c=10f

* Trim code through kit buffers
Vt0 trimsrc0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 trimsrc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trimsrc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trimsrc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trimsrc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 trimsrc5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Xbuft0 trim0 trimsrc0 vddio vss sg13g2_buf_2
Xbuft1 trim1 trimsrc1 vddio vss sg13g2_buf_2
Xbuft2 trim2 trimsrc2 vddio vss sg13g2_buf_2
Xbuft3 trim3 trimsrc3 vddio vss sg13g2_buf_2
Xbuft4 trim4 trimsrc4 vddio vss sg13g2_buf_2
Xbuft5 trim5 trimsrc5 vddio vss sg13g2_buf_2

Xsampler clk div trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss sampler

* Wire and bridge load on q
XCwq q vss cparasitic c=20f

* Toggle start state
.ic v(xsampler.tog)={start*vdd} v(xsampler.toga)={start*vdd}
.ic v(xsampler.togb)={(1-start)*vdd} v(xsampler.togba)={(1-start)*vdd}

.control
set num_threads=1

* Find the threshold by bisection on the divider offset
foreach state 0 1
  foreach trim 32 0 63
    if $state = 1
      if $trim ne 32
        continue
      end
    end
    echo "running threshold search, start $state, trim $trim"
    let lo = -48e-12
    let hi = 48e-12
    repeat 6
      let mid = (lo + hi)/2
      alterparam offset=$&mid
      alterparam start=$state
      alterparam code=$trim
      reset
      tran 1p 2.3n 0 5p
      meas tran smp find v(xsampler.sample) at=2.25n
      meas tran tclkr when v(clk)=0.6 rise=1
      meas tran tdivr when v(div)=0.6 rise=1
      let early = smp gt 0.6
      if $state = 1
        let early = smp lt 0.6
      end
      if early gt 0.5
        let lo = mid
      else
        let hi = mid
      end
    end
    let threshold_ps = (tdivr - tclkr)*1e12
    let source_ps = mid*1e12
    if $state = 0
      echo "threshold_ps_trim$trim = $&threshold_ps"
    else
      echo "threshold_ps_start1_trim32 = $&threshold_ps"
    end
    if $state = 0
      set threshold$trim = "$&threshold_ps"
    else
      set threshold1s = "$&threshold_ps"
    end
    if $trim = 32
      if $state = 0
        set source0 = "$&source_ps"
      else
        set source1 = "$&source_ps"
      end
    end
  end
end

* Summarize trim range and offset
let trim_range_ps = $threshold63 - $threshold0
let offset_ps = ($threshold32 + $threshold1s)/2
let toggle_split_ps = $threshold32 - $threshold1s
echo "trim_range_ps = $&trim_range_ps"
echo "offset_ps = $&offset_ps"
echo "toggle_split_ps = $&toggle_split_ps"

* Check q around the threshold at code 32 for both start states
alterparam code=32
foreach state 0 1
  foreach off -100 -5 5 100
    echo "running start $state, offset $off ps from threshold"
    let offset_s = ($source0 + $off)*1e-12
    if $state = 1
      let offset_s = ($source1 + $off)*1e-12
    end
    alterparam offset=$&offset_s
    alterparam start=$state
    reset
    tran 1p 5.4n 0 5p
    meas tran qv find v(q) at=5.35n
    let qbit = qv gt 0.6
    if $off lt 0
      echo "q_early_start$state = $&qbit"
    else
      echo "q_late_start$state = $&qbit"
    end
  end
end

* Check q over four periods, toggle running
alterparam start=0
foreach off -20 20
  echo "running four periods, offset $off ps from threshold"
  let offset_s = ($source0 + $off)*1e-12
  alterparam offset=$&offset_s
  reset
  tran 1p 29.4n 0 5p
  let count = 0
  let valid = 0
  foreach t 5.35n 13.35n 21.35n 29.35n
    let qv = -1
    meas tran qv find v(q) at=$t
    if qv gt 0.6
      let count = count + 1
    end
    if qv gt -0.5
      let valid = valid + 1
    end
  end
  echo "q_valid_periods = $&valid"
  if $off lt 0
    echo "q_early_periods = $&count"
  else
    echo "q_late_periods = $&count"
  end
end
.endc

.end
