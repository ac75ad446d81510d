* DTC testbench

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/dtc.sp

.param period=8n
.param tfirst=1n
.param tcode={tfirst+3n+period}
.option method=trap noinit trtol=1 reltol=2e-4

* supplies
Vdd vdd 0 {vdd}
Vdtc vdtc 0 {vdd}
Ven en 0 {vdd}

* reference through a kit inverter
Vref src 0 pulse({vdd} 0 {tfirst} 100p 100p {period/2-100p} {period})
Xdrive in src vdd 0 sg13g2_inv_4
XCwin in 0 cparasitic c=5f

* code bits through kit buffers
* Each bit is a square wave of 2^k periods, so period n + 2 carries code n. The bits move 3 ns
* after the rising edge at in, between the two edges as the logic moves them. The first two periods
* hold code 0, because the off capacitors start with their lower plates at vss instead of their
* steady-state level.
Vb0 c0 0 pulse(0 {vdd} {tcode+1*period} 100p 100p {1*period-100p} {2*period})
Vb1 c1 0 pulse(0 {vdd} {tcode+2*period} 100p 100p {2*period-100p} {4*period})
Vb2 c2 0 pulse(0 {vdd} {tcode+4*period} 100p 100p {4*period-100p} {8*period})
Vb3 c3 0 pulse(0 {vdd} {tcode+8*period} 100p 100p {8*period-100p} {16*period})
Vb4 c4 0 pulse(0 {vdd} {tcode+16*period} 100p 100p {16*period-100p} {32*period})
Vb5 c5 0 pulse(0 {vdd} {tcode+32*period} 100p 100p {32*period-100p} {64*period})
Vb6 c6 0 pulse(0 {vdd} {tcode+64*period} 100p 100p {64*period-100p} {128*period})
Vb7 c7 0 pulse(0 {vdd} {tcode+128*period} 100p 100p {128*period-100p} {256*period})
Xbuf0 d0 c0 vdd 0 sg13g2_buf_2
Xbuf1 d1 c1 vdd 0 sg13g2_buf_2
Xbuf2 d2 c2 vdd 0 sg13g2_buf_2
Xbuf3 d3 c3 vdd 0 sg13g2_buf_2
Xbuf4 d4 c4 vdd 0 sg13g2_buf_2
Xbuf5 d5 c5 vdd 0 sg13g2_buf_2
Xbuf6 d6 c6 vdd 0 sg13g2_buf_2
Xbuf7 d7 c7 vdd 0 sg13g2_buf_2

* converter with the PFD ref and sampler clk gates (their measured input charge) plus wire
Xdtc in out d0 d1 d2 d3 d4 d5 d6 d7 en vdtc 0 dtc
XCgates out 0 cparasitic c=25f
XCwout out 0 cparasitic c=10f

.control
set num_threads=1
set failed = 0

* sweep every code, one per reference period
echo dtc: sweep of codes 0 to 255
save v(in) v(out) v(vdd) i(vdtc)
tran 20p 2062n 0 50p
let half = v(vdd)[0]/2
let period = 8n
let tfirst = 1n
let delay = vector(256)
let k = 0
while k < 256
  let start = tfirst + (k + 2)*period - 0.5n
  let dk = -1
  meas tran dk trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  if dk <= 0
    echo dtc: no output edge for code $&k
    set failed = 1
  end
  let delay[k] = dk
  let k = k + 1
end

* check for extra edges on out
let extra = -1
meas tran extra when v(out)=$&half rise=259
if extra > 0
  echo dtc: extra rising edge on out
  set failed = 1
end
let extra = -1
meas tran extra when v(out)=$&half fall=259
if extra > 0
  echo dtc: extra falling edge on out
  set failed = 1
end

* supply current over the sweep
meas tran idd avg i(vdtc) from=1n to=2057n
let idd_ua = -idd*1e6

* linearity
let delay0_ps = delay[0]*1e12
let range_ps = (delay[255] - delay[0])*1e12
let step_ps = range_ps/255
let max_dnl_lsb = 0
let max_inl_lsb = 0
let k = 1
while k < 256
  let dnl = abs((delay[k] - delay[k-1])*1e12/step_ps - 1)
  let inl = abs((delay[k] - delay[0])*1e12/step_ps - k)
  if dnl > max_dnl_lsb
    let max_dnl_lsb = dnl
  end
  if inl > max_inl_lsb
    let max_inl_lsb = inl
  end
  let k = k + 1
end
echo dtc: sweep done
print delay0_ps range_ps step_ps max_dnl_lsb max_inl_lsb idd_ua

* alternate far-apart codes every period
* Every bit toggles each period, so the code swings between a start code and its complement.
* Each delay is compared with the same code in the sweep, where the previous code was one less.
set halfv = "$&half"
let vhigh = 2*half
set vhighv = "$&vhigh"
set worst = 0
foreach first 0 85
  echo dtc: codes alternating from $first
  foreach bit 0 1 2 3 4 5 6 7
    let level = floor($first/2^$bit) - 2*floor($first/2^($bit + 1))
    let v1 = level*$vhighv
    let v2 = (1 - level)*$vhighv
    alter vb$bit pulse = [ $&v1 $&v2 4n 100p 100p 7.9n 16n ]
  end
  tran 20p 67n 0 50p
  let n = 3
  while n < 8
    let code = $first
    if n - 2*floor(n/2) > 0.5
      let code = 255 - $first
    end
    let start = 1n + n*8n - 0.5n
    let dk = -1
    meas tran dk trig v(in) val=$halfv rise=1 td=$&start targ v(out) val=$halfv rise=1 td=$&start
    if dk <= 0
      echo dtc: no output edge in alternating run
      set failed = 1
    else
      let error = abs(dk - tran1.delay[code])*1e12
      let worstv = $worst
      if error > worstv
        set worst = "$&error"
      end
    end
    let n = n + 1
  end
end
let history_ps = $worst
print history_ps

* disabled current
alter ven dc 0
op
let idd_off_na = -i(vdtc)*1e9
let out_off_mv = v(out)*1e3
print idd_off_na out_off_mv

if $failed > 0
  echo dtc: FAILED
  quit 1
end
echo dtc: done
quit 0
.endc

.end
