* Early/late sampler

.subckt sampler clk div trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss

* Delay the divider clock
XMP60 divb div vdd vdd sg13_lv_pmos w=0.3u l=0.37u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, its delay centres the threshold at code 32
XMN60 divb div vss vss sg13_lv_nmos w=0.15u l=0.37u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, its delay centres the threshold at code 32
XMP61 divd divb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the toggle clock gates
XMN61 divd divb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the toggle clock gates

* Toggle master, open while divd is low
XMP1 toga divd tog vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, passes the high that opens the write NMOS
XMP2 togba divd togb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as MP1

* Toggle slave, written while divd is high
* The latch is PMOS only, so its low side floats for one div period. Leakage over 8 ns is a few mV at 125 C.
XMN1 tog divd togpull vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; write clock, placed on top so the stack cannot couple toga down
XMN2 togpull toga vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; write device, overpowers the latch PMOS
XMN3 togb divd togbpull vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as MN1
XMN4 togbpull togba vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as MN2
XMP5 tog togb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; latch, pulls the released side up
XMP6 togb tog vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as MP5

* Clock phases and trimmed delay
XMP9 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the delay stage, clk load as before
XMN9 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; drives the delay stage, clk load as before
XMP10 clksa clkb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6 as=4.08p ad=3.42p ps=26.72u pd=20.28u  ; about 120 ohm, 0.5 ps a trim step at typ
XMN10 clksa clkb vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=2.04p ad=1.71p ps=14.72u pd=11.28u  ; about 120 ohm, 0.5 ps a trim step at typ
XC0 clksa trimc0 cap_cmim w=1.14u l=1.14u  ; unit, about 2 fF, smallest cmim
XC1 clksa trimc1 cap_cmim w=1.62u l=1.62u  ; two units
XC2 clksa trimc2 cap_cmim w=2.28u l=2.28u  ; four units
XC3 clksa trimc3 cap_cmim w=3.22u l=3.22u  ; eight units
XC4 clksa trimc4 cap_cmim w=4.56u l=4.56u  ; sixteen units
XC5 clksa trimc5 cap_cmim w=6.45u l=6.45u  ; thirty-two units
XMS0 trimc0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; unit switch, scaled with its cap
XMS1 trimc1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; scaled with its cap
XMS2 trimc2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; scaled with its cap
XMS3 trimc3 trim3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; scaled with its cap
XMS4 trimc4 trim4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.52p ps=14.04u pd=9.52u  ; scaled with its cap
XMS5 trimc5 trim5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=3.04p ps=23.4u pd=19.04u  ; scaled with its cap

* Sense amplifier
XMNT satail clksa vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; tail, fast evaluation
XMNIP sidep tog satail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; input pair, twice the latch devices for gain
XMNIN siden togb satail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; input pair, twice the latch devices for gain
XMN11 sampleb sample sidep vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration, half the input pair
XMN12 sample sampleb siden vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration, half the input pair
XMP11 sampleb sample vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration, light load on sample
XMP12 sample sampleb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration, light load on sample
XMP13 sampleb clksa vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge, small, 4 ns available
XMP14 sample clksa vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge, small, 4 ns available

* Compare sample with the toggle
* The XOR output is low while the amplifier precharges, so the retime master must close on clk before clksa falls.
XMP20 xorp1 sampleb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; XOR, small, settles within a few ns
XMP21 late tog xorp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; XOR, small, settles within a few ns
XMP22 xorp2 sample vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; XOR, small, settles within a few ns
XMP23 late togb xorp2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; XOR, small, settles within a few ns
XMN20 late sampleb xorn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; XOR, small, settles within a few ns
XMN21 late tog xorn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; XOR, small, settles within a few ns
XMN22 xorn sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; XOR, small, settles within a few ns
XMN23 xorn togb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; XOR, small, settles within a few ns

* Retime master, open while clk is high
XMP30 rmstp late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clocked inverter, small, timing not critical
XMP31 rmst clkb rmstp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clocked inverter, small, timing not critical
XMN31 rmst clk rmstn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clocked inverter, small, timing not critical
XMN30 rmstn late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clocked inverter, small, timing not critical

* Retime slave, open while clk is low
XMP32 rslvp rmst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clocked inverter, small, timing not critical
XMP33 rslv clk rslvp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clocked inverter, small, timing not critical
XMN33 rslv clkb rslvn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clocked inverter, small, timing not critical
XMN32 rslvn rmst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clocked inverter, small, timing not critical

* Drive q
XMP50 q rslv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 fF of wire and bridge in about 40 ps
XMN50 q rslv vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 fF of wire and bridge in about 40 ps

* Wire loads
XCw1 tog vss cparasitic c=2f
XCw2 togb vss cparasitic c=2f
XCw3 clksa vss cparasitic c=3f
XCw4 clk vss cparasitic c=3f
XCw5 div vss cparasitic c=2f
XCw6 clkb vss cparasitic c=2f

.ends sampler
