* Bias and preset references

.subckt bias en vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* enable
XMEnP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives five small gates
XMEnN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; drives five small gates
XMPgOff pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pulls the mirror gates to vdd within 20 ns
XMBnOff vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clamp only
XMLowOff vlow enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; clamp only
XMHighOff vhigh enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; clamp only

* divider, taps at vdd/3 and 2 vdd/3
XRDivTop vdd vhr vss rppd w=1u l=154u  ; 40 kOhm, divider draws 10 uA
XRDivMid vhr vlr vss rppd w=1u l=154u  ; 40 kOhm
XRDivBot vlr dbot vss rppd w=1u l=153.4u  ; 40 kOhm less the switch
XMDivOn dbot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 150 Ohm on, trimmed out of the bottom leg

* reference current 2 vdd/3 across an rppd
* Force 2 vdd/3 rather than vdd/3 to keep the reference drain near the output drains and the amplifier input in NMOS range.
XMRef x pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA at 0.15 V overdrive, same as every output
XRRef x vss vss rppd w=2u l=127.9u  ; 16.6 kOhm, 3.7% above 0.8 V / 50 uA to offset the mirror drain mismatch, same width as R1 so Icp R1 tracks
XCwX x vss cparasitic c=5f

* reference amplifier
XMRefTail rtail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA tail
XMRefInX ra x rtail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; weak inversion for gain
XMRefInTap pg vhr rtail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; weak inversion for gain
XMRefLoadA ra ra vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; long for gain, sits near pg so the offset stays small
XMRefLoadB pg ra vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; long for gain
XCwPg pg vss cparasitic c=20f

* start-up
* The weak pull-up holds node su high until the reference current flows, and su then pulls pg low.
XMStartPull su enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; about 1 uA, long and weak
XMStartSense su vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sinks 3 uA once vbn is up
XMStartKick pg su vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; weaker than the amplifier output
XMStartOff su enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clamp only

* NMOS bias line
XMBnSrc vbn pg vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 12.5 uA
XMBnDiode vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA, reference for the vhigh tail

* mirror outputs
XMOut0 ib0 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut1 ib1 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut2 ib2 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut3 ib3 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut4 ib4 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut5 ib5 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut6 ib6 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut7 ib7 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XMOut8 ib8 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA, 0.3 V compliance at 1.14 V
XCwIb0 ib0 vss cparasitic c=10f
XCwIb1 ib1 vss cparasitic c=10f
XCwIb2 ib2 vss cparasitic c=10f
XCwIb3 ib3 vss cparasitic c=10f
XCwIb4 ib4 vss cparasitic c=10f
XCwIb5 ib5 vss cparasitic c=10f
XCwIb6 ib6 vss cparasitic c=10f
XCwIb7 ib7 vss cparasitic c=10f
XCwIb8 ib8 vss cparasitic c=10f

* vlow buffer, PMOS input
XMLowTail lt pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 25 uA tail
XMLowInRef la vlr lt lt sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  ; wide for 0.25 V tail headroom at 1.14 V
XMLowInOut lb vlow lt lt sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  ; wide for 0.25 V tail headroom at 1.14 V
XMLowLoadA la la vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA, long for gain and low offset
XMLowLoadB lb lb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA, long for gain and low offset
XMLowSink vlow la vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; x4, sinks up to 100 uA
XMLowTurn lk lb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA
* Cascode the turn-around mirror from vhr so that its drain matches the diode, else vlow sits 8 mV high.
XMLowTurnCasc lc vhr lk vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; holds lk near 0.4 V
XMLowTurnLoad lc lc vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA
XMLowSource vlow lc vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  ; x4, sources up to 100 uA
XCLow vlow vss cap_cmim w=36u l=36u  ; 2 pF, dominant pole while the preset switch is open
XCwLow vlow vss cparasitic c=10f

* vhigh buffer, NMOS input
XMHighTail ht vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 25 uA tail
XMHighInRef ha vhr ht vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 12.5 uA each
XMHighInOut hb vhigh ht vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 12.5 uA each
XMHighLoadA ha ha vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA, long for gain and low offset
XMHighLoadB hb hb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA, long for gain and low offset
XMHighSource vhigh ha vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  ; x4, sources up to 100 uA
XMHighTurn hc hb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA
XMHighTurnLoad hc hc vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA
XMHighSink hk hc vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; x4, sinks up to 100 uA
* Cascode the sink from vhr so that its drain matches the diode, else vhigh sits 12 mV low.
XMHighSinkCasc vhigh vhr hk vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; holds hk near 0.4 V
XCHigh vhigh vss cap_cmim w=36u l=36u  ; 2 pF, dominant pole while the preset switch is open
XCwHigh vhigh vss cparasitic c=10f

.ends bias
