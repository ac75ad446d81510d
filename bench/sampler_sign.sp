* Sampler sign for both toggle start states
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=8n
.param tclk=1n
.param offset=0
.param start=0
.option method=trap

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vdd}
Vss vss 0 0

* clock and divider through kit inverters
Vclksrc clksrc 0 pulse({vdd} 0 {tclk-50p} 100p 100p {period/2-100p} {period})
Vdivsrc divsrc 0 pulse({vdd} 0 {tclk-50p+offset} 100p 100p 220p {period})
Xinvclk clk clksrc vddio vss sg13g2_inv_2
Xinvdiv div divsrc vddio vss sg13g2_inv_2
XCwclk clk vss cparasitic c=10f
XCwdiv div vss cparasitic c=10f

* trim code 32 through kit buffers
Vt0 trimsrc0 0 0
Vt5 trimsrc5 0 {vdd}
Xbuft0 trim0 trimsrc0 vddio vss sg13g2_buf_2
Xbuft1 trim1 trimsrc0 vddio vss sg13g2_buf_2
Xbuft2 trim2 trimsrc0 vddio vss sg13g2_buf_2
Xbuft3 trim3 trimsrc0 vddio vss sg13g2_buf_2
Xbuft4 trim4 trimsrc0 vddio vss sg13g2_buf_2
Xbuft5 trim5 trimsrc5 vddio vss sg13g2_buf_2

Xsampler clk div trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss sampler
XCwq q vss cparasitic c=20f

* toggle start state
.ic v(xsampler.tog)={start*vdd} v(xsampler.toga)={start*vdd}
.ic v(xsampler.togb)={(1-start)*vdd} v(xsampler.togba)={(1-start)*vdd}

.control
set num_threads=1
let wrong = 0
let checked = 0

* Check each start state with the divider 50 ps early and 50 ps late
foreach state 0 1
  foreach off -50 50
    echo "running start $state, divider offset $off ps"
    let offset_s = $off*1e-12
    alterparam offset=$&offset_s
    alterparam start=$state
    reset
    tran 1p 5.4n 0 5p
    let qv = -1
    meas tran qv find v(q) at=5.35n
    let checked = checked + 1
    if $off lt 0
      if qv lt 0.6
        let wrong = wrong + 1
      end
    else
      if qv gt 0.6
        let wrong = wrong + 1
      end
    end
  end
end

* Check four periods with the toggle running
alterparam start=0
foreach off -50 50
  echo "running four periods, divider offset $off ps"
  let offset_s = $off*1e-12
  alterparam offset=$&offset_s
  reset
  tran 1p 29.4n 0 5p
  foreach t 5.35n 13.35n 21.35n 29.35n
    let qv = -1
    meas tran qv find v(q) at=$t
    let checked = checked + 1
    if $off lt 0
      if qv lt 0.6
        let wrong = wrong + 1
      end
    else
      if qv gt 0.6
        let wrong = wrong + 1
      end
    end
  end
end

let sign_ok = (wrong = 0) & (checked = 12)
echo "sign_errors = $&wrong"
echo "sign_ok = $&sign_ok"
.endc

.end
