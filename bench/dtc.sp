* Converter over every code and with the code changing every cycle
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=8n
.param tfirst=1n
.param tchange=3n
.param s=1
.param h=0
.option method=trap reltol=2e-4 trtol=1

* supplies
Vdd vdd 0 {vdd}
Vloop vloop 0 {vdd}
Vss vss 0 0

* reference through a kit inverter
Vref src 0 pulse({vdd} 0 {tfirst} 100p 100p {period/2-100p} {period})
Xdrive in src vdd vss sg13g2_inv_4
XCwin in vss cparasitic c=5f

* code bits through kit buffers
* Each bit is the sum of a sweep square wave (s = 1) and the history sequence (h = 1). The sweep's
* bit k has a period of 2^(k+1) reference periods, so reference edge n + 2 carries code n. Every
* code moves tchange after a rising edge at in, after the converted edge has left and before in
* falls, as the logic moves it.
Vs0 c0 ch0 pulse(0 {s*vdd} {tfirst+tchange+period+1*period} 100p 100p {1*period-100p} {2*period})
Vs1 c1 ch1 pulse(0 {s*vdd} {tfirst+tchange+period+2*period} 100p 100p {2*period-100p} {4*period})
Vs2 c2 ch2 pulse(0 {s*vdd} {tfirst+tchange+period+4*period} 100p 100p {4*period-100p} {8*period})
Vs3 c3 ch3 pulse(0 {s*vdd} {tfirst+tchange+period+8*period} 100p 100p {8*period-100p} {16*period})
Vs4 c4 ch4 pulse(0 {s*vdd} {tfirst+tchange+period+16*period} 100p 100p {16*period-100p} {32*period})
Vs5 c5 ch5 pulse(0 {s*vdd} {tfirst+tchange+period+32*period} 100p 100p {32*period-100p} {64*period})
Vs6 c6 ch6 pulse(0 {s*vdd} {tfirst+tchange+period+64*period} 100p 100p {64*period-100p} {128*period})
Vs7 c7 ch7 pulse(0 {s*vdd} {tfirst+tchange+period+128*period} 100p 100p {128*period-100p} {256*period})
Vh0 ch0 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 44n {h*vdd} 44.1n 0
+ 52n 0 52.1n {h*vdd} 60n {h*vdd} 60.1n 0 68n 0 68.1n {h*vdd} 76n {h*vdd} 76.1n 0
+ 84n 0 84.1n {h*vdd} 108n {h*vdd} 108.1n 0 140n 0 140.1n {h*vdd} 148n {h*vdd} 148.1n 0
+ 156n 0 156.1n {h*vdd} 164n {h*vdd} 164.1n 0 188n 0 188.1n {h*vdd} 196n {h*vdd} 196.1n 0
+ 204n 0 204.1n {h*vdd} 228n {h*vdd} 228.1n 0 244n 0 244.1n {h*vdd})
Vh1 ch1 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 44n {h*vdd} 44.1n 0
+ 52n 0 52.1n {h*vdd} 60n {h*vdd} 60.1n 0 68n 0 68.1n {h*vdd} 76n {h*vdd} 76.1n 0
+ 100n 0 100.1n {h*vdd} 108n {h*vdd} 108.1n 0 124n 0 124.1n {h*vdd} 148n {h*vdd} 148.1n 0
+ 164n 0 164.1n {h*vdd} 172n {h*vdd} 172.1n 0 196n 0 196.1n {h*vdd} 212n {h*vdd} 212.1n 0
+ 228n 0 228.1n {h*vdd} 244n {h*vdd} 244.1n 0)
Vh2 ch2 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 44n {h*vdd} 44.1n 0
+ 52n 0 52.1n {h*vdd} 60n {h*vdd} 60.1n 0 68n 0 68.1n {h*vdd} 84n {h*vdd} 84.1n 0
+ 92n 0 92.1n {h*vdd} 100n {h*vdd} 100.1n 0 116n 0 116.1n {h*vdd} 124n {h*vdd} 124.1n 0
+ 132n 0 132.1n {h*vdd} 140n {h*vdd} 140.1n 0 156n 0 156.1n {h*vdd} 164n {h*vdd} 164.1n 0
+ 172n 0 172.1n {h*vdd} 196n {h*vdd} 196.1n 0 204n 0 204.1n {h*vdd} 228n {h*vdd} 228.1n 0
+ 244n 0 244.1n {h*vdd})
Vh3 ch3 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 44n {h*vdd} 44.1n 0
+ 52n 0 52.1n {h*vdd} 60n {h*vdd} 60.1n 0 68n 0 68.1n {h*vdd} 92n {h*vdd} 92.1n 0
+ 116n 0 116.1n {h*vdd} 132n {h*vdd} 132.1n 0 156n 0 156.1n {h*vdd} 180n {h*vdd} 180.1n 0
+ 196n 0 196.1n {h*vdd} 244n {h*vdd} 244.1n 0)
Vh4 ch4 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 44n {h*vdd} 44.1n 0
+ 52n 0 52.1n {h*vdd} 60n {h*vdd} 60.1n 0 68n 0 68.1n {h*vdd} 116n {h*vdd} 116.1n 0
+ 156n 0 156.1n {h*vdd} 180n {h*vdd} 180.1n 0 204n 0 204.1n {h*vdd} 212n {h*vdd} 212.1n 0
+ 220n 0 220.1n {h*vdd} 244n {h*vdd} 244.1n 0)
Vh5 ch5 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 44n {h*vdd} 44.1n 0
+ 52n 0 52.1n {h*vdd} 60n {h*vdd} 60.1n 0 68n 0 68.1n {h*vdd} 76n {h*vdd} 76.1n 0
+ 84n 0 84.1n {h*vdd} 92n {h*vdd} 92.1n 0 100n 0 100.1n {h*vdd} 108n {h*vdd} 108.1n 0
+ 116n 0 116.1n {h*vdd} 124n {h*vdd} 124.1n 0 132n 0 132.1n {h*vdd} 140n {h*vdd} 140.1n 0
+ 148n 0 148.1n {h*vdd} 164n {h*vdd} 164.1n 0 188n 0 188.1n {h*vdd} 204n {h*vdd} 204.1n 0
+ 212n 0 212.1n {h*vdd} 220n {h*vdd} 220.1n 0 244n 0 244.1n {h*vdd})
Vh6 ch6 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 44n {h*vdd} 44.1n 0
+ 52n 0 52.1n {h*vdd} 60n {h*vdd} 60.1n 0 68n 0 68.1n {h*vdd} 76n {h*vdd} 76.1n 0
+ 92n 0 92.1n {h*vdd} 108n {h*vdd} 108.1n 0 124n 0 124.1n {h*vdd} 140n {h*vdd} 140.1n 0
+ 164n 0 164.1n {h*vdd} 180n {h*vdd} 180.1n 0 188n 0 188.1n {h*vdd} 196n {h*vdd} 196.1n 0
+ 228n 0 228.1n {h*vdd})
Vh7 ch7 0 pwl(0 0 20n 0 20.1n {h*vdd} 28n {h*vdd} 28.1n 0 36n 0 36.1n {h*vdd} 52n {h*vdd} 52.1n 0
+ 68n 0 68.1n {h*vdd} 84n {h*vdd} 84.1n 0 92n 0 92.1n {h*vdd} 100n {h*vdd} 100.1n 0
+ 116n 0 116.1n {h*vdd} 124n {h*vdd} 124.1n 0 132n 0 132.1n {h*vdd} 148n {h*vdd} 148.1n 0
+ 156n 0 156.1n {h*vdd} 164n {h*vdd} 164.1n 0 172n 0 172.1n {h*vdd} 180n {h*vdd} 180.1n 0
+ 196n 0 196.1n {h*vdd} 204n {h*vdd} 204.1n 0 212n 0 212.1n {h*vdd} 220n {h*vdd} 220.1n 0
+ 236n 0 236.1n {h*vdd})
Xbuf0 d0 c0 vdd vss sg13g2_buf_2
Xbuf1 d1 c1 vdd vss sg13g2_buf_2
Xbuf2 d2 c2 vdd vss sg13g2_buf_2
Xbuf3 d3 c3 vdd vss sg13g2_buf_2
Xbuf4 d4 c4 vdd vss sg13g2_buf_2
Xbuf5 d5 c5 vdd vss sg13g2_buf_2
Xbuf6 d6 c6 vdd vss sg13g2_buf_2
Xbuf7 d7 c7 vdd vss sg13g2_buf_2

* converter
Xdtc in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vloop vss dtc

* detector ref and sampler clk inputs, and the route
* The gates are their measured input charge over an edge (pfd ref 11.6 to 12.5 fF, sampler clk
* 13.2 to 13.6 fF over the corners), so the bench holds the converter alone.
XCgates out vss cparasitic c=25f
XCwout out vss cparasitic c=10f

.control
set num_threads=1
set failed = 0

* sweep every code, one a reference period
echo dtc: sweep of codes 0 to 255
save v(in) v(out) v(vdd)
tran 20p 2063n 0 50p
set sweep = $curplot
let half = 0.5*v(vdd)[0]
set halfv = "$&half"
let delay = vector(256)
let k = 0
while k < 256
  let start = 1n + (k + 2)*8n - 0.5n
  let dk = -1
  meas tran dk trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  if dk <= 0 or dk > 3e-9
    echo dtc: no output edge for code $&k
    set failed = 1
  end
  let delay[k] = dk
  let k = k + 1
end

* find the largest step and the endpoint INL
let lsb = (delay[255] - delay[0])/255
let step_max = 0
let inl_max = 0
let k = 1
while k < 256
  let step = abs(delay[k] - delay[k-1])
  let inl = abs((delay[k] - delay[0])/lsb - k)
  if step > step_max
    let step_max = step
  end
  if inl > inl_max
    let inl_max = inl
  end
  let k = k + 1
end

* find the residue after a 16-segment piecewise-linear correction
* The segments end at codes 0, 16, 32 ... 240 and 255, and each is the chord through its ends.
let pwl_max = 0
let k = 0
while k < 256
  let low = 16*floor(k/16)
  let high = low + 16
  if high > 255
    let high = 255
  end
  let line = delay[low] + (delay[high] - delay[low])*(k - low)/(high - low)
  let residue = abs(delay[k] - line)/lsb
  if residue > pwl_max
    let pwl_max = residue
  end
  let k = k + 1
end

* write the code-to-delay table for the model
setplot new
set table = $curplot
let code = vector(256)
let delay_ps = {$sweep}.delay*1e12
setscale code
set wr_vecnames
set wr_singlescale
wrdata dtc_table.txt delay_ps
setplot $sweep

* run the codes changing every cycle
* The history sequence starts with full-scale jumps, then follows an accumulator and a pseudo-random
* run. Each delay is compared with the sweep's, where the previous code was one less.
echo dtc: code changing every cycle
alterparam s=0
alterparam h=1
reset
tran 20p 253n 0 50p
compose sequence values 0 0 0 255 0 255 128 127 0 255 156 57 213 115 16 172 74 230 131 32 189 90 220 4 101 170 31 173 29 90 218 229
let history = 0
let j = 2
while j < 32
  let start = 1n + j*8n - 0.5n
  let dj = -1
  meas tran dj trig v(in) val=$halfv rise=1 td=$&start targ v(out) val=$halfv rise=1 td=$&start
  if dj <= 0 or dj > 3e-9
    echo dtc: no output edge in the history run at edge $&j
    set failed = 1
  end
  let code = sequence[j]
  let error = abs(dj - {$sweep}.delay[code])
  if error > history
    let history = error
  end
  let j = j + 1
end

set historyv = "$&history"
if $failed > 0
  echo dtc: FAILED
  quit 1
end

* print the figures
setplot $sweep
let range_ps = (delay[255] - delay[0])*1e12
let step_max_ps = step_max*1e12
let step_mean_ps = lsb*1e12
let inl_lsb = inl_max
let inl_pwl16_lsb = pwl_max
let history_ps = $historyv*1e12
print range_ps step_max_ps step_mean_ps inl_lsb inl_pwl16_lsb history_ps
quit 0
.endc

.end
