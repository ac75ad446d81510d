* CML output driver with duty-cycle loop

.subckt cml_driver inp inn outp outn en ib vdd vss

* bias diode and enable
XMdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror unit, 50 uA at 0.56 V
XMpass ib en bias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; carries no dc current
XMclamp bias enable_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds tails off when disabled
XMinvn enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, static
XMinvp enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, static
XCbias bias vss cap_cmim w=10u l=10u  ; 150 fF holds the mirror gate against tail kickback

* first stage
XMtail1 tail1 bias vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u  ; 16 units, 0.8 mA
XMin1 midn inp tail1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; switches 0.8 mA at 0.3 V input, about 10 fF on the tank
XMin2 midp inn tail1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; switches 0.8 mA at 0.3 V input, about 10 fF on the tank
XRload1 vdd midn vss rppd w=2u l=4.6u  ; 630 ohm, 0.5 V swing at 0.8 mA
XRload2 vdd midp vss rppd w=2u l=4.6u  ; 630 ohm, 0.5 V swing at 0.8 mA

* output stage
XMtail2 tail2 bias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 as=16.32p ad=14.96p ps=104.16u pd=95.48u  ; 44 units, 2.2 mA, four more than the swing needs to make up the headroom that the trim current takes
XMout1 outn midp tail2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  ; switches 2.2 mA with 0.25 V input
XMout2 outp midn tail2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  ; switches 2.2 mA with 0.25 V input
XRload3 vdd outn vss rppd w=4u l=3.6u  ; 250 ohm, 0.5 V swing
XRload4 vdd outp vss rppd w=4u l=3.6u  ; 250 ohm, 0.5 V swing

* duty-cycle loop
* The outputs are averaged, compared and fed back as a current difference into the first stage's
* loads, so the offsets of both stages stop turning into duty error. Only the comparator's own
* offset stays, which is why its input pair is large. The averaging pole sets the loop's
* bandwidth near 1 MHz and keeps it stable against the two gain stages.
XRsense1 outp sensep vss rppd w=0.5u l=231u  ; 120k and 240k average the output and shift it to 0.65 V
XRsense2 outn sensen vss rppd w=0.5u l=231u
XRshift1 sensep shiftp vss rppd w=0.5u l=462u
XRshift2 sensen shiftn vss rppd w=0.5u l=462u
XCsense sensep sensen cap_cmim w=22u l=22u  ; 0.7 pF, with the gates about 150 ns

* Open the averaging network at ground when disabled, to avoid the 6.7 uA it would draw from the
* outputs at vdd. A switch at the outputs instead costs 1.5% of the swing.
XMshift1 shiftp en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; under 1k against 240k
XMshift2 shiftn en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplifier and trim
XMcompare1 amp1n sensep amp1tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u  ; 160 um2, 0.3 mV mismatch
XMcompare2 amp1p sensen amp1tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
XRamp1n vdd amp1n vss rppd w=0.5u l=86u  ; 45k, 0.4 V drop keeps the pair saturated at slow
XRamp1p vdd amp1p vss rppd w=0.5u l=86u
XMamp1tail amp1tail bias vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; 20 uA
XMamp2n amp2n amp1p amp2tail vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u  ; weak inversion for gain
XMamp2p amp2p amp1n amp2tail vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XMload2n amp2n amp2cm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u  ; wide, output near 0.75 V
XMload2p amp2p amp2cm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XRcm2n amp2n amp2cm vss rppd w=0.5u l=192u  ; 100k sets the common mode and the gain
XRcm2p amp2p amp2cm vss rppd w=0.5u l=192u
XMamp2tail amp2tail bias vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; 20 uA
XMtrimp midp amp2p trimtail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.5 mS, small drains on the fast nodes
XMtrimn midn amp2n trimtail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrimtail trimtail bias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; two units, 0.1 mA

* wire loads
XCwmidn midn vss cparasitic c=4f
XCwmidp midp vss cparasitic c=4f
XCwoutp outp vss cparasitic c=6f
XCwoutn outn vss cparasitic c=6f
XCwtail1 tail1 vss cparasitic c=2f
XCwtail2 tail2 vss cparasitic c=3f
XCwbias bias vss cparasitic c=5f
XCwsensep sensep vss cparasitic c=5f
XCwsensen sensen vss cparasitic c=5f
XCwamp1p amp1p vss cparasitic c=3f
XCwamp1n amp1n vss cparasitic c=3f
XCwamp2p amp2p vss cparasitic c=3f
XCwamp2n amp2n vss cparasitic c=3f
XCwtrimtail trimtail vss cparasitic c=2f

.ends cml_driver
