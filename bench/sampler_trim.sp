* Sampler trim reach
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=8n
.param tclk=1n
.param offset=0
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
XCwq q vss cparasitic c=20f

* Toggle starts low
.ic v(xsampler.tog)=0 v(xsampler.toga)=0
.ic v(xsampler.togb)={vdd} v(xsampler.togba)={vdd}

.control
set num_threads=1

* Create the results before the first run
* Vectors made before any analysis live in the const plot and outlast every later run.
let bad = 0
let lo = 0
let hi = 0
let mid = 0
let seen_early = 0
let seen_late = 0
let threshold0 = 0
let threshold32 = 0
let threshold63 = 0

* Bisect the divider offset at codes 0, 32 and 63
* The window of 160 ps halves ten times, to 0.16 ps. A search that never saw both signs is a failure,
* because its result would sit at a window edge.
foreach trim 0 32 63
  echo "running threshold search, trim $trim"
  alterparam code=$trim
  let lo = -80e-12
  let hi = 80e-12
  let seen_early = 0
  let seen_late = 0
  repeat 10
    let mid = (lo + hi)/2
    alterparam offset=$&mid
    reset
    tran 1p 5.9n 0 5p

    * Read q and the edges at the sampler pins
    * q is read 0.8 ns after clk falls, because it takes about 0.2 ns to settle at slow.
    let half = v(vdd)[0]/2
    let qv = -1
    let tclkr = -1
    let tdivr = -1
    meas tran qv find v(q) at=5.85n
    meas tran tclkr when v(clk)=$&half rise=1
    meas tran tdivr when v(div)=$&half rise=1
    if (qv lt -0.5) | (tclkr lt 0) | (tdivr lt 0)
      echo "measure failed at offset $&mid"
      let bad = bad + 1
    end

    * Keep the early side in lo
    * An offset very close to the threshold can leave q between the rails, since the retime stages
    * hold what the amplifier gave. It is taken as the side of half supply it lies on.
    if (qv gt 0.2*half) & (qv lt 1.8*half)
      echo "q at $&qv V, offset $&mid, taken as it lies"
    end
    if qv gt half
      let lo = mid
      let seen_early = 1
    else
      let hi = mid
      let seen_late = 1
    end
  end
  if (seen_early = 0) | (seen_late = 0)
    echo "threshold outside the search window at trim $trim"
    let bad = bad + 1
  end

  * Refer the threshold to the pins
  let threshold_ps = ((lo + hi)/2 + (tdivr - tclkr) - mid)*1e12
  echo "threshold at trim $trim: $&threshold_ps ps"
  let threshold$trim = threshold_ps
end

* Report the reach past zero
* Code 0 loads the clock least and puts the threshold earliest, code 63 latest. reach_early_ps is how far
* before zero code 0 puts it, reach_late_ps how far after zero code 63 puts it.
if bad = 0
  let threshold_mid_ps = threshold32
  let reach_early_ps = -threshold0
  let reach_late_ps = threshold63
  let reach_ps = reach_early_ps
  if reach_late_ps lt reach_early_ps
    let reach_ps = reach_late_ps
  end
  echo "threshold_mid_ps = $&threshold_mid_ps"
  echo "reach_early_ps = $&reach_early_ps"
  echo "reach_late_ps = $&reach_late_ps"
  echo "reach_ps = $&reach_ps"
else
  echo "trim search failed in $&bad places"
end
.endc

.end
