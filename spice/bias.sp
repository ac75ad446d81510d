* Bias and preset references

.subckt bias en vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* divider, taps at vdd/3 and 2 vdd/3
XRDivTop vdd vhr vss rppd w=1u l=154u  ; 40 kOhm, divider draws 10 uA
XRDivMid vhr vlr vss rppd w=1u l=158.6u  ; 41.2 kOhm, takes over 3% of the bottom leg
XRDivBot vlr dbot vss rppd w=1u l=148.8u  ; 38.8 kOhm, sets vlr 13 mV low to cancel the vlow buffer offset
* Bridge each leg with an equal capacitor so that the taps land on their ratio as soon as dbot falls.
* Without them the taps start from vdd and take about 30 ns to settle.
XCDivTop vdd vhr cap_cmim w=25.55u l=25.55u  ; mid leg less the vhr gate load
XCDivMid vhr vlr cap_cmim w=26u l=26u  ; 1 pF, well above the tap gate loads
XCDivBot vlr dbot cap_cmim w=28.4u l=28.4u  ; mid leg plus twice the vlr gate load
XMDivOn dbot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 150 Ohm on, also pulls the kick capacitor down

* enable
* Node dbot falls by vdd when en rises, and the kick capacitor drags the mirror gates close to their
* final level. The amplifier then settles only the remainder, which sets the wake time.
XMPgOff pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pulls the mirror gates to vdd within 20 ns
XCKick pg kick cap_cmim w=17u l=17u  ; sized against the mirror gate load for a 0.5 V step
XRKick kick dbot vss rppd w=1u l=15u  ; rounds the kick edge, which otherwise starts trap ringing in the output currents

* reference current 2 vdd/3 across an rppd
* Force 2 vdd/3 rather than vdd/3 to keep the reference drain near the output drains and the amplifier input in NMOS range.
XMRef x pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 50 uA at 0.15 V overdrive, same as every output
XRRef x vss vss rppd w=2u l=127.9u  ; 16.6 kOhm, 3.7% above 0.8 V / 50 uA to offset the mirror drain mismatch, same width as R1 so Icp R1 tracks
XCwX x vss cparasitic c=5f

* reference amplifier
* The tail is a resistor, so the amplifier pulls pg down whenever x lies below vhr and the all-off state
* is no DC solution. No separate start-up circuit is needed.
XRRefTail rtail dbot vss rppd w=1u l=77u  ; about 20 uA at 0.4 V
XMRefInX ra x rtail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; weak inversion for gain
XMRefInTap pg vhr rtail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; weak inversion for gain
XMRefLoadA ra ra vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; short so that ra turns the loop round within 1 ns, sits near pg so the offset stays small
XMRefLoadB pg ra vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; matches the diode
XCwPg pg vss cparasitic c=20f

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
XMLowTurn lc lb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA
XMLowTurnLoad lc lc vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA
XMLowSource vlow lc vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  ; x4, sources up to 100 uA
XCLow vlow vss cap_cmim w=36u l=36u  ; 2 pF, dominant pole while the preset switch is open
XCwLow vlow vss cparasitic c=10f

* vhigh buffer, NMOS input
XRHighTail ht dbot vss rppd w=1u l=62u  ; about 25 uA at 0.4 V
XMHighInRef ha vhr ht vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 12.5 uA each
XMHighInOut hb vhigh ht vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 12.5 uA each
XMHighLoadA ha ha vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA, long for gain and low offset
XMHighLoadB hb hb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA, long for gain and low offset
XMHighSource vhigh ha vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  ; x4, sources up to 100 uA
XMHighTurn hc hb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 12.5 uA
XMHighTurnLoad hc hc vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 12.5 uA
XMHighSink vhigh hc vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; x4, sinks up to 100 uA
XCHigh vhigh vss cap_cmim w=36u l=36u  ; 2 pF, dominant pole while the preset switch is open
XCwHigh vhigh vss cparasitic c=10f

.ends bias
