* CML output driver testbench

.include corner.spice
.include ../../spice/cml_driver.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=3.14g amp=0.3

* supplies
Vsupply vdd 0 {vdd}
Vmeter vdd vdd_buffer 0
Vground vss 0 0
Ibias vdd ib 50u

* tank drive at vdd
Vinp inp 0 dc {vdd} ac 0.5 sin({vdd} {amp} {fin} 0 0 0)
Vinn inn 0 dc {vdd} ac 0.5 180 sin({vdd} {amp} {fin} 0 0 180)

* enable through the logic output cell
Venable en_logic 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
Xbuffer_en en en_logic vdd vss sg13g2_buf_2

* driver under test
Xdut inp inn outp outn en ib vdd_buffer vss cml_driver

* serializer clock inputs and wire
XMserp vss outp vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMsern vss outn vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCwirep outp vss cparasitic c=40f
XCwiren outn vss cparasitic c=40f

.option method=trap
.control
set num_threads=1
echo "cml_driver_tb: transient, 3.14 GHz drive"
tran 1p 9n 0 1p
meas tran outp_max max v(outp) from=3n to=6n
meas tran outp_min min v(outp) from=3n to=6n
meas tran outn_max max v(outn) from=3n to=6n
meas tran outn_min min v(outn) from=3n to=6n
meas tran outp_avg avg v(outp) from=3n to=6n
meas tran idd_on avg i(vmeter) from=3n to=6n
meas tran idd_off avg i(vmeter) from=8.5n to=9n
let input_diff = v(inp) - v(inn)
let output_diff = v(outp) - v(outn)
meas tran delay trig input_diff val=0 rise=1 td=3n targ output_diff val=0 rise=1 td=3n
meas tran tcross_rise when v(outp)=v(outn) rise=1 td=3n
meas tran tcross_fall when v(outp)=v(outn) fall=1 td=3n
let swing = (outp_max - outp_min) / 2
let swing_n = (outn_max - outn_min) / 2
let idd_ma = idd_on * 1000
let idd_off_ua = idd_off * 1e6
let delay_ps = delay * 1e12
let duty = (tcross_fall - tcross_rise) * 3.14g
if duty lt 0
  let duty = duty + 1
end
echo "swing_v = $&swing"
echo "swing_n_v = $&swing_n"
echo "cm_v = $&outp_avg"
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "delay_ps = $&delay_ps"
echo "duty = $&duty"

echo "cml_driver_tb: small-signal input capacitance"
ac lin 1 3.14g 3.14g
let cin = abs(imag(i(vinp))) / (2 * pi * 3.14g * 0.5)
let cin_ff = cin * 1e15
let rin_kohm = 0.5 / abs(real(i(vinp))) / 1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

echo "cml_driver_tb: operating point disabled"
* hold the enable low for the standby current
alter @venable[pwl] = [ 0 0 1n 0 ]
op
let idd_standby_ua = i(vmeter) * 1e6
echo "idd_standby_ua = $&idd_standby_ua"
.endc
.end
