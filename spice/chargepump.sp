* Charge pump

.subckt chargepump up upb dn dnb out icp0 icp1 en ib vdd vss

* invert enable and trim bits
XENINVN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum size
XENINVP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
XT0INVN icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum size
XT0INVP icp0b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
XT1INVN icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum size
XT1INVP icp1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS

* terminate ib in a self-biased cascode diode
* The resistor lifts the cascode gate above the mirror gate, so the unit drains sit near 0.2 V.
XRNB ib vbn vss rppd w=1u l=15u  ; about 0.2 V at 50 uA
XREFC vbn ib nref vss sg13_lv_nmos w=32u l=0.4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  ; cascode at output current density
XREF nref vbn vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; 2 units of 25 uA, long for low gds at 0.17 V
XREFOFF vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pull-down, carries ib when disabled

* mirror into the self-biased PMOS diode
XPMIR pmir vbn vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; 2 units, 50 uA
XPMIRC vbpc ib pmir vss sg13_lv_nmos w=32u l=0.4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  ; cascode at output current density
XRPB vbp vbpc vss rppd w=1u l=15u  ; about 0.2 V at 50 uA
XPREFC vbp vbpc pref vdd sg13_lv_pmos w=60u l=0.4u ng=8 ad=11.4p as=13.65p pd=63.04u ps=78.64u  ; cascode at output current density
XPREF pref vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; 2 units of 25 uA, wide for low vdsat
XPREFOFF vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pull-up, no current

* sink, trim units switched at the drain
XNSRC nsrc vbn vss vss sg13_lv_nmos w=192u l=2u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u  ; 6 units, 150 uA base at code 00
XNSRC0 nt0 vbn vss vss sg13_lv_nmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  ; 1 unit, 25 uA step
XNSRC1 nt1 vbn vss vss sg13_lv_nmos w=64u l=2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  ; 2 units, 50 uA step
XNT0 nsrc icp0 nt0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; about 5 mV at 25 uA
XNT1 nsrc icp1 nt1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; about 5 mV at 50 uA
XNCAS ncas ib nsrc vss sg13_lv_nmos w=128u l=0.4u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u  ; 8 units of cascode, wide for headroom at out = 0.35 V

* source, trim units switched at the drain
XPSRC psrc vbp vdd vdd sg13_lv_pmos w=240u l=1u ng=48 ad=45.6p as=47.1p pd=258.2u ps=268.8u  ; 6 units, 150 uA base at code 00
XPSRC0 pt0 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  ; 1 unit, 25 uA step
XPSRC1 pt1 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u  ; 2 units, 50 uA step
XPT0 psrc icp0b pt0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; about 5 mV at 25 uA
XPT1 psrc icp1b pt1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; about 5 mV at 50 uA
XPCAS pcas vbpc psrc vdd sg13_lv_pmos w=240u l=0.4u ng=32 ad=45.6p as=47.85p pd=252.2u ps=267.8u  ; 8 units of cascode, wide for headroom at out = 0.80 V

* steer into out or the held dummy node
XUPSW out upb pcas vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; about 50 mV at out = 0.80 V, slow
XUPDUM hold up pcas vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; copy of the up switch
XDNSW out dn ncas vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; about 25 mV at out = 0.35 V, slow
XDNDUM hold dnb ncas vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; copy of the dn switch

* hold the dummy node at out
* Symmetrical OTA. Both pair drains sit on PMOS diodes, so the pair sees equal drain voltages over the
* whole tuning window. The gain is taken at the hold node alone, where the hold capacitor sets the
* dominant pole. The NMOS mirror is cascoded from ib because its long devices still lose about 4 uA
* to drain voltage at slow, which would leave the node 25 mV below out at 0.80 V.
XBUFTAIL btail vbn vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 1 unit, 25 uA
XBUFINP bp out btail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; wide, works down to out = 0.35 V
XBUFINN bq hold btail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; matches BUFINP
XBUFLDP bp bp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; wide for a low diode voltage, keeps the pair in saturation at out = 0.80 V, slow
XBUFLDN bq bq vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; matches BUFLDP
XBUFOUTP hold bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; twice BUFLDP, sources 25 uA
XBUFMP bm bq vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; copies the hold side into the NMOS mirror
XBUFND bmx bm vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; NMOS mirror input, 12.5 uA at the density of the pump units
XBUFNDC bm ib bmx vss sg13_lv_nmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; cascode at the density of NCAS
XBUFOUTN houtx bm vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; twice BUFND, sinks 25 uA
XBUFOUTNC hold ib houtx vss sg13_lv_nmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; twice BUFNDC, works down to out = 0.35 V
XCHOLD hold vss cap_cmim w=36u l=36u ; 1.9 pF carries the dummy node through long pulses

* decouple the bias lines
XCVBN vbn vss cap_cmim w=20u l=20u ; 0.6 pF against switch kick
XCVBNC ib vss cap_cmim w=14u l=14u ; 0.3 pF against switch kick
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
XCWVBPC vbpc vss cparasitic c=10f ; 100 um to the cascodes
XCWUP up vss cparasitic c=8f ; 80 um from the PFD
XCWUPB upb vss cparasitic c=8f ; 80 um from the PFD
XCWDN dn vss cparasitic c=8f ; 80 um from the PFD
XCWDNB dnb vss cparasitic c=8f ; 80 um from the PFD

.ends chargepump
