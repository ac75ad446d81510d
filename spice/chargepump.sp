* Charge pump

.subckt chargepump up upb dn dnb out icp0 icp1 en ib vdd vss

* invert enable and trim bits
XENINVN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum size
XENINVP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
XT0INVN icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum size
XT0INVP icp0b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
XT1INVN icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum size
XT1INVP icp1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS

* terminate ib in a cascoded diode
* The gate is taken below the enable switch, so its drop stays out of the mirror.
XREFEN ib en vbn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; 50 uA at about 10 mV drop
XREFC vbn vbnc nref vss sg13_lv_nmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; cascode at output current density
XREF nref vbn vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; 2 units of 25 uA, long for low gds at 0.17 V
XREFOFF vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pull-down, no current

* mirror into the PMOS diode
XPMIR pmir vbn vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; 2 units, 50 uA
XPMIRC vbp vbnc pmir vss sg13_lv_nmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; cascode at output current density
XPREFC vbp vbpc pref vdd sg13_lv_pmos w=60u l=0.4u ng=8 as=13.65p ad=11.4p ps=78.64u pd=63.04u  ; cascode at output current density
XPREF pref vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; 2 units of 25 uA, wide for low vdsat
XPREFOFF vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pull-up, no current

* bias the NMOS cascodes
* The replica stands on rppd, so the sink drains sit about 0.17 V above vss at every corner.
XNCBSRC vbnc vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; 1 unit, 25 uA
XNCB vbnc vbnc ncbr vss sg13_lv_nmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; cascode replica at output density
XRNCB ncbr vss vss rppd w=1u l=22u ; about 0.17 V at 25 uA
XNCBSTART vbnc enb vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; trickle that lifts the bias out of the all-off state
XNCBOFF vbnc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pull-down, no current

* bias the PMOS cascodes
XPCBSRC vbpc vbn vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 1 unit, 25 uA
XPCB vbpc vbpc pcbr vdd sg13_lv_pmos w=30u l=0.4u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u  ; cascode replica at output density
XRPCB vdd pcbr vss rppd w=1u l=20u ; about 0.17 V at 25 uA
XPCBOFF vbpc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pull-up, no current

* sink with trim units
XNSRC nsrc vbn vss vss sg13_lv_nmos w=192u l=2u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u  ; 6 units, 150 uA base at code 00
XNSRC0 nsrc vbn0 vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 1 unit, 25 uA step
XNSRC1 nsrc vbn1 vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; 2 units, 50 uA step
XNT0ON vbn0 icp0 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static gate switch
XNT0OFF vbn0 icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static gate clamp
XNT1ON vbn1 icp1 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static gate switch
XNT1OFF vbn1 icp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static gate clamp
XNCAS ncas vbnc nsrc vss sg13_lv_nmos w=128u l=0.4u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u  ; 8 units of cascode, wide for headroom at out = 0.35 V

* source with trim units
XPSRC psrc vbp vdd vdd sg13_lv_pmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u  ; 6 units, 150 uA base at code 00
XPSRC0 psrc vbp0 vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; 1 unit, 25 uA step
XPSRC1 psrc vbp1 vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; 2 units, 50 uA step
XPT0ON vbp0 icp0b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static gate switch
XPT0OFF vbp0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static gate clamp
XPT1ON vbp1 icp1b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static gate switch
XPT1OFF vbp1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static gate clamp
XPCAS pcas vbpc psrc vdd sg13_lv_pmos w=240u l=0.4u ng=32 as=47.85p ad=45.6p ps=267.8u pd=252.2u  ; 8 units of cascode, wide for headroom at out = 0.80 V

* steer into out or the held dummy node
XUPSW out upb pcas vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; about 50 mV at out = 0.80 V, slow
XUPDUM hold up pcas vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; copy of the up switch
XDNSW out dn ncas vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; about 25 mV at out = 0.35 V, slow
XDNDUM hold dnb ncas vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; copy of the dn switch

* hold the dummy node at out
XBUFTAIL btail vbn vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 1 unit, 25 uA
XBUFINP bmir out btail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; wide, works down to out = 0.35 V
XBUFINN hold hold btail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; matches BUFINP
XBUFMIR bmir bmir vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; long for gain
XBUFOUT hold bmir vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; matches BUFMIR
XCHOLD hold vss cap_cmim w=36u l=36u ; 1.9 pF carries the dummy node through long pulses

* decouple the bias lines
XCVBN vbn vss cap_cmim w=20u l=20u ; 0.6 pF against switch kick
XCVBNC vbnc vss cap_cmim w=14u l=14u ; 0.3 pF against switch kick
XCVBP vdd vbp cap_cmim w=20u l=20u ; 0.6 pF, referred to vdd like the gate
XCVBPC vdd vbpc cap_cmim w=14u l=14u ; 0.3 pF, referred to vdd like the gate

* wire loads
XCWOUT out vss cparasitic c=20f ; 200 um to the loop filter
XCWHOLD hold vss cparasitic c=10f ; 100 um, buffer to switches
XCWPCAS pcas vss cparasitic c=5f ; 50 um, cascode to switches
XCWNCAS ncas vss cparasitic c=5f ; 50 um, cascode to switches
XCWPSRC psrc vss cparasitic c=10f ; 100 um across the source array
XCWNSRC nsrc vss cparasitic c=10f ; 100 um across the source array
XCWIB ib vss cparasitic c=20f ; 200 um from the bias block
XCWVBN vbn vss cparasitic c=15f ; 150 um along the unit array
XCWVBP vbp vss cparasitic c=15f ; 150 um along the unit array
XCWVBNC vbnc vss cparasitic c=10f ; 100 um to the cascodes
XCWVBPC vbpc vss cparasitic c=10f ; 100 um to the cascodes
XCWUP up vss cparasitic c=8f ; 80 um from the PFD
XCWUPB upb vss cparasitic c=8f ; 80 um from the PFD
XCWDN dn vss cparasitic c=8f ; 80 um from the PFD
XCWDNB dnb vss cparasitic c=8f ; 80 um from the PFD

.ends chargepump
