* CML clock buffer

.subckt cml_buffer inp inn outp outn en ib vdd vss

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
XMtail2 tail2 bias vss vss sg13_lv_nmos w=80u l=0.5u ng=20 as=14.96p ad=13.6p ps=95.48u pd=86.8u  ; 40 units, 2 mA
XMout1 outn midp tail2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  ; switches 2 mA with 0.25 V input
XMout2 outp midn tail2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  ; switches 2 mA with 0.25 V input
XRload3 vdd outn vss rppd w=4u l=4.14u  ; 285 ohm, 0.5 V swing at 2 mA with bcs resistors (260 ohm)
XRload4 vdd outp vss rppd w=4u l=4.14u  ; 285 ohm, 0.5 V swing at 2 mA with bcs resistors (260 ohm)

* wire loads
XCwmidn midn vss cparasitic c=4f
XCwmidp midp vss cparasitic c=4f
XCwoutp outp vss cparasitic c=6f
XCwoutn outn vss cparasitic c=6f
XCwtail1 tail1 vss cparasitic c=2f
XCwtail2 tail2 vss cparasitic c=3f
XCwbias bias vss cparasitic c=5f

.ends cml_buffer
