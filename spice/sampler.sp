* Early/late sampler

.subckt sampler clk div trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss

* Delay the divider clock
XMP60 divb div vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; sets the divb edge with the loads below
XMN60 divb div vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sets the divb edge with the loads below

* Load divb with MIM and gate capacitance
* The split sets how the delay moves over corners. MIM grows by 10% at slow and shrinks by 10% at fast,
* as the trim bank does, and the gate loads follow the clock path's inverters. This pair of values puts
* the threshold at code 32 between +1 and +7 ps at typ, slow and fast, near the middle of the trim.
XCd divb vss cap_cmim w=1.3u l=1.3u  ; about 2.8 fF
XMD1 vdd divb vdd vdd sg13_lv_pmos w=0.33u l=0.3u as=0.1122p ad=0.1122p ps=1.34u pd=1.34u  ; gate load, with XMD2
XMD2 vss divb vss vss sg13_lv_nmos w=0.33u l=0.3u as=0.1122p ad=0.1122p ps=1.34u pd=1.34u  ; gate load, with XMD1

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
XMP9 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the delay stage
XMN9 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; drives the delay stage
XMP10 clksa clkb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  ; half-size bank driver loads clkb lightly, so the step stays even over the codes
XMN10 clksa clkb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u  ; half-size bank driver loads clkb lightly, so the step stays even over the codes
XC0 clksa trimc0 cap_cmim w=1.24u l=1.24u  ; unit, about 2.5 fF, about 1 ps at typ
XC1 clksa trimc1 cap_cmim w=1.78u l=1.78u  ; two units
XC2 clksa trimc2 cap_cmim w=2.54u l=2.54u  ; four units
XC3 clksa trimc3 cap_cmim w=3.61u l=3.61u  ; eight units
XC4 clksa trimc4 cap_cmim w=5.13u l=5.13u  ; sixteen units
XC5 clksa trimc5 cap_cmim w=7.27u l=7.27u  ; thirty-two units
XMS0 trimc0 trim0 vss vss sg13_lv_nmos w=0.59u l=0.13u ng=2 as=0.2006p ad=0.1121p ps=2.54u pd=1.35u  ; unit switch, two fingers sharing one drain
* Every bit repeats the unit's fingers, so its off-state drain capacitance scales with the bit and the
* carries step like the other codes.
XMS1 trimc1 trim1 vss vss sg13_lv_nmos w=1.18u l=0.13u ng=4 as=0.3009p ad=0.2242p ps=3.81u pd=2.7u  ; scaled with its cap
XMS2 trimc2 trim2 vss vss sg13_lv_nmos w=2.36u l=0.13u ng=8 as=0.5015p ad=0.4484p ps=6.35u pd=5.4u  ; scaled with its cap
XMS3 trimc3 trim3 vss vss sg13_lv_nmos w=4.72u l=0.13u ng=16 as=0.9027p ad=0.8968p ps=11.43u pd=10.8u  ; scaled with its cap
XMS4 trimc4 trim4 vss vss sg13_lv_nmos w=9.44u l=0.13u ng=32 as=1.705p ad=1.794p ps=21.59u pd=21.6u  ; scaled with its cap
XMS5 trimc5 trim5 vss vss sg13_lv_nmos w=18.88u l=0.13u ng=64 as=3.31p ad=3.587p ps=41.91u pd=43.2u  ; scaled with its cap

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
