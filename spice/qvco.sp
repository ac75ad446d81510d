* Quadrature VCO

.subckt qvco ip in qp qn vtune b0 b1 b2 b3 en ib vdd vss

* Tail bias and enable
XMdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; takes the 50 uA, 1/95 of a tail
XMpass ib en gtail vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=1.7p ad=1.52p ps=12.1u pd=10.3u  ; passes the mirror gate when enabled, 4 times the first cut for a faster tail wake
XCtail gtail vss cap_cmim w=20u l=20u  ; 0.6 pF filters the tail gates
XMoff gtail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls the tail gates low when disabled
XMeninvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, minimum drive
XMeninvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive

* Core I
XMswIp ip in sip vss sg13_lv_nmos w=80u l=0.13u ng=40
+ as=15.8p ad=15.2p ps=99.8u pd=95.2u  ; 22 mS at balance for start-up at band 0
XMswIn in ip sin vss sg13_lv_nmos w=80u l=0.13u ng=40
+ as=15.8p ad=15.2p ps=99.8u pd=95.2u  ; 22 mS at balance for start-up at band 0
XMcpI sip cip ti vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; sets m near 0.7, narrower couples harder and cuts swing
XMcnI sin cin ti vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; sets m near 0.7, narrower couples harder and cuts swing
XMtailI ti gtail vss vss sg13_lv_nmos w=190u l=0.5u ng=38
+ as=37.6p ad=36.1p ps=215u pd=204.4u  ; about 5 mA, 95 times the diode
XRcIp qp cip vss rppd w=0.5u l=0.5u  ; 390 Ohm lag makes the Q-leading mode decay
XRcIn qn cin vss rppd w=0.5u l=0.5u  ; 390 Ohm lag makes the Q-leading mode decay

* Core Q
XMswQp qp qn sqp vss sg13_lv_nmos w=80u l=0.13u ng=40
+ as=15.8p ad=15.2p ps=99.8u pd=95.2u  ; 22 mS at balance for start-up at band 0
XMswQn qn qp sqn vss sg13_lv_nmos w=80u l=0.13u ng=40
+ as=15.8p ad=15.2p ps=99.8u pd=95.2u  ; 22 mS at balance for start-up at band 0
XMcpQ sqp cqp tq vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; sets m near 0.7, narrower couples harder and cuts swing
XMcnQ sqn cqn tq vss sg13_lv_nmos w=40u l=0.13u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; sets m near 0.7, narrower couples harder and cuts swing
XMtailQ tq gtail vss vss sg13_lv_nmos w=190u l=0.5u ng=38
+ as=37.6p ad=36.1p ps=215u pd=204.4u  ; about 5 mA, 95 times the diode
XRcQp in cqp vss rppd w=0.5u l=0.5u  ; 390 Ohm lag makes the Q-leading mode decay
XRcQn ip cqn vss rppd w=0.5u l=0.5u  ; 390 Ohm lag makes the Q-leading mode decay

* Tank I
XcoilI ip in vdd vss coil
XCfixI ip in cap_cmim w=25.1u l=25.1u  ; puts band 8 near 3.07 GHz at mid tune
XCwIp ip vss cparasitic c=20f  ; about 200 um of tank route
XCwIn in vss cparasitic c=20f  ; about 200 um of tank route
XMvarIp0 vtune ip vtune vss sg13_lv_nmos w=40u l=0.3u ng=40 rfmode=1
+ as=7.9p ad=7.6p ps=57.8u pd=55.2u  ; main group, gate at the tank bias
XMvarIn0 vtune in vtune vss sg13_lv_nmos w=40u l=0.3u ng=40 rfmode=1
+ as=7.9p ad=7.6p ps=57.8u pd=55.2u  ; main group, gate at the tank bias
XCvIp1 ip vip1 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarIp1 vtune vip1 vtune vss sg13_lv_nmos w=8u l=0.3u ng=8 rfmode=1
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; offset group, gate bias from the multiplier
XRvIp1 vip1 vb1 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCvIn1 in vin1 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarIn1 vtune vin1 vtune vss sg13_lv_nmos w=8u l=0.3u ng=8 rfmode=1
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; offset group, gate bias from the multiplier
XRvIn1 vin1 vb1 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCvIp2 ip vip2 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarIp2 vtune vip2 vtune vss sg13_lv_nmos w=22u l=0.3u ng=22 rfmode=1
+ as=4.48p ad=4.18p ps=32.96u pd=30.36u  ; offset group, gate bias from the multiplier
XRvIp2 vip2 vb2 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCvIn2 in vin2 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarIn2 vtune vin2 vtune vss sg13_lv_nmos w=22u l=0.3u ng=22 rfmode=1
+ as=4.48p ad=4.18p ps=32.96u pd=30.36u  ; offset group, gate bias from the multiplier
XRvIn2 vin2 vb2 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCbIp0 ip bip0 cap_cmim w=6.37u l=6.37u  ; 61 fF per LSB, steps near 27 MHz
XCbIn0 in bin0 cap_cmim w=6.37u l=6.37u  ; 61 fF per LSB, steps near 27 MHz
XMswI0 bip0 bb0 bin0 vss sg13_lv_nmos w=15u l=0.13u ng=7
+ as=3.171p ad=3.171p ps=20.1u pd=20.1u  ; Q about 37 when on, 10% residue when off
XRbIp0 bip0 b0 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbIn0 bin0 b0 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XCbIp1 ip bip1 cap_cmim w=9.01u l=9.01u  ; 61 fF per LSB, steps near 27 MHz
XCbIn1 in bin1 cap_cmim w=9.01u l=9.01u  ; 61 fF per LSB, steps near 27 MHz
XMswI1 bip1 bb1 bin1 vss sg13_lv_nmos w=30u l=0.13u ng=15
+ as=6p ad=6p ps=38u pd=38u  ; Q about 37 when on, 10% residue when off
XRbIp1 bip1 b1 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbIn1 bin1 b1 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XCbIp2 ip bip2 cap_cmim w=12.74u l=12.74u  ; 61 fF per LSB, steps near 27 MHz
XCbIn2 in bin2 cap_cmim w=12.74u l=12.74u  ; 61 fF per LSB, steps near 27 MHz
XMswI2 bip2 bb2 bin2 vss sg13_lv_nmos w=60u l=0.13u ng=30
+ as=12p ad=11.4p ps=76u pd=71.4u  ; Q about 37 when on, 10% residue when off
XRbIp2 bip2 b2 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbIn2 bin2 b2 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XCbIp3 ip bip3 cap_cmim w=18.01u l=18.01u  ; 61 fF per LSB, steps near 27 MHz
XCbIn3 in bin3 cap_cmim w=18.01u l=18.01u  ; 61 fF per LSB, steps near 27 MHz
XMswI3 bip3 bb3 bin3 vss sg13_lv_nmos w=120u l=0.13u ng=60
+ as=23.4p ad=22.8p ps=147.4u pd=142.8u  ; Q about 37 when on, 10% residue when off
XRbIp3 bip3 b3 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbIn3 bin3 b3 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias

* Tank Q
XcoilQ qp qn vdd vss coil
XCfixQ qp qn cap_cmim w=25.1u l=25.1u  ; puts band 8 near 3.07 GHz at mid tune
XCwQp qp vss cparasitic c=20f  ; about 200 um of tank route
XCwQn qn vss cparasitic c=20f  ; about 200 um of tank route
XMvarQp0 vtune qp vtune vss sg13_lv_nmos w=40u l=0.3u ng=40 rfmode=1
+ as=7.9p ad=7.6p ps=57.8u pd=55.2u  ; main group, gate at the tank bias
XMvarQn0 vtune qn vtune vss sg13_lv_nmos w=40u l=0.3u ng=40 rfmode=1
+ as=7.9p ad=7.6p ps=57.8u pd=55.2u  ; main group, gate at the tank bias
XCvQp1 qp vqp1 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarQp1 vtune vqp1 vtune vss sg13_lv_nmos w=8u l=0.3u ng=8 rfmode=1
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; offset group, gate bias from the multiplier
XRvQp1 vqp1 vb1 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCvQn1 qn vqn1 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarQn1 vtune vqn1 vtune vss sg13_lv_nmos w=8u l=0.3u ng=8 rfmode=1
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; offset group, gate bias from the multiplier
XRvQn1 vqn1 vb1 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCvQp2 qp vqp2 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarQp2 vtune vqp2 vtune vss sg13_lv_nmos w=22u l=0.3u ng=22 rfmode=1
+ as=4.48p ad=4.18p ps=32.96u pd=30.36u  ; offset group, gate bias from the multiplier
XRvQp2 vqp2 vb2 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCvQn2 qn vqn2 cap_cmim w=30u l=30u  ; dc block, over ten times the varactor
XMvarQn2 vtune vqn2 vtune vss sg13_lv_nmos w=22u l=0.3u ng=22 rfmode=1
+ as=4.48p ad=4.18p ps=32.96u pd=30.36u  ; offset group, gate bias from the multiplier
XRvQn2 vqn2 vb2 vss rppd w=0.5u l=8u  ; 4.2 kOhm bias feed, settles the group in about 6 ns
XCbQp0 qp bqp0 cap_cmim w=6.37u l=6.37u  ; 61 fF per LSB, steps near 27 MHz
XCbQn0 qn bqn0 cap_cmim w=6.37u l=6.37u  ; 61 fF per LSB, steps near 27 MHz
XMswQ0 bqp0 bb0 bqn0 vss sg13_lv_nmos w=15u l=0.13u ng=7
+ as=3.171p ad=3.171p ps=20.1u pd=20.1u  ; Q about 37 when on, 10% residue when off
XRbQp0 bqp0 b0 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbQn0 bqn0 b0 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XCbQp1 qp bqp1 cap_cmim w=9.01u l=9.01u  ; 61 fF per LSB, steps near 27 MHz
XCbQn1 qn bqn1 cap_cmim w=9.01u l=9.01u  ; 61 fF per LSB, steps near 27 MHz
XMswQ1 bqp1 bb1 bqn1 vss sg13_lv_nmos w=30u l=0.13u ng=15
+ as=6p ad=6p ps=38u pd=38u  ; Q about 37 when on, 10% residue when off
XRbQp1 bqp1 b1 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbQn1 bqn1 b1 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XCbQp2 qp bqp2 cap_cmim w=12.74u l=12.74u  ; 61 fF per LSB, steps near 27 MHz
XCbQn2 qn bqn2 cap_cmim w=12.74u l=12.74u  ; 61 fF per LSB, steps near 27 MHz
XMswQ2 bqp2 bb2 bqn2 vss sg13_lv_nmos w=60u l=0.13u ng=30
+ as=12p ad=11.4p ps=76u pd=71.4u  ; Q about 37 when on, 10% residue when off
XRbQp2 bqp2 b2 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbQn2 bqn2 b2 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XCbQp3 qp bqp3 cap_cmim w=18.01u l=18.01u  ; 61 fF per LSB, steps near 27 MHz
XCbQn3 qn bqn3 cap_cmim w=18.01u l=18.01u  ; 61 fF per LSB, steps near 27 MHz
XMswQ3 bqp3 bb3 bqn3 vss sg13_lv_nmos w=120u l=0.13u ng=60
+ as=23.4p ad=22.8p ps=147.4u pd=142.8u  ; Q about 37 when on, 10% residue when off
XRbQp3 bqp3 b3 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias
XRbQn3 bqn3 b3 vss rppd w=0.5u l=20u  ; 10 kOhm plate bias

* Bank switch drivers
XMbinvp0 bb0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, minimum drive
XMbinvn0 bb0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive
XMbinvp1 bb1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, minimum drive
XMbinvn1 bb1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive
XMbinvp2 bb2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, minimum drive
XMbinvn2 bb2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive
XMbinvp3 bb3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, minimum drive
XMbinvn3 bb3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive

* Offset varactor bias
* The offset groups' gates follow a multiplied gate-source voltage, so vb1 and vb2 fall by about
* 1.3 and 1.0 mV/K and take up part of the varactors' threshold drift. The chain and the multiplier
* draw about 50 uA at typ, because the groups' coupling capacitors hang on vb1 and vb2 and a weak
* bias left the frequency creeping for several hundred ns.
XRtop vdd vb1 vss rppd w=0.5u l=6.3u  ; 3.3 kOhm feed, vb1 near 1.04 V at typ
XMmul vb1 gmul foot vss sg13_lv_nmos w=80u l=0.5u ng=16
+ as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; wide for weak inversion, gate near 0.23 V
XRmul1 vb1 vb2 vss rppd w=0.5u l=23.8u  ; 12.5 kOhm, vb2 near 0.78 V
XRmul2 vb2 gmul vss rppd w=0.5u l=52.4u  ; 27.5 kOhm
XRmul3 gmul foot vss rppd w=0.5u l=21u  ; 11 kOhm, 20 uA in the chain
* The bias stays on in standby, so the coupling capacitors keep their charge and the groups are
* biased at once on enable; fed from the disabled state, vb2 took over 40 ns to settle.
XMfoot foot vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=1.7p ad=1.52p ps=12.1u pd=10.3u  ; always on, lifts the foot by about 10 mV
XCvb1 vb1 vss cap_cmim w=10u l=10u  ; bias decoupling
XCvb2 vb2 vss cap_cmim w=10u l=10u  ; bias decoupling
XCwt vtune vss cparasitic c=10f  ; vtune route

.ends qvco
