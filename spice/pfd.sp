* Phase-frequency detector

.subckt pfd ref div up upb dn dnb en vdd vss

* Arm node, up side
XMP1u armp_up rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; recharges arm within 60 ps of ref falling
XMP2u arm_up ref armp_up vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series with MP1u, same size
XMN1u arm_up rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; discharges arm early in the reset pulse

* Edge node, up side
XMP3u edge_up arm_up vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; lifts edge node and upb load, sets reset-to-output delay
XMN2u edge_up ref stack_up vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  ; stack of two, pulls the edge node and upb through the TG
XMN3u stack_up arm_up vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  ; stack of two, pulls the edge node and upb through the TG
XMP4u edge_up up vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper, holds edge node high while ref is low

* Drive up and upb
* Both outputs pass two stages from the edge node. The always-on TG stands in for the first inverter
* of the upb path, so up and upb switch together at the pump.
* The output drivers pull down hard and up weakly, so up and upb cross low and both PMOS switches
* conduct through the crossing. Their common node then never floats and the cascode keeps its current.
XMP6u upx edge_up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; first stage, one driver gate of load
XMN6u upx edge_up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; first stage, one driver gate of load
XMP7u edge_upd vss edge_up vdd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; TG, narrower than MP7d, sets the balance of up against dn charge
XMN7u edge_upd vdd edge_up vss sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u  ; TG, half the PMOS
XMP5u up edge_upd vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; weak rise into the 24 um switch gate and wire, about 55 fF
XMN5u up edge_upd vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u  ; fast fall, about 20 ps into 55 fF
XMP8u upb upx vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same load as up
XMN8u upb upx vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u  ; same load as up

* Arm node, down side
XMP1d armp_dn rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of MP1u
XMP2d arm_dn div armp_dn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of MP2u
XMN1d arm_dn rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of MN1u

* Edge node, down side
XMP3d edge_dn arm_dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; mirror of MP3u
XMN2d edge_dn div stack_dn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  ; mirror of MN2u
XMN3d stack_dn arm_dn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  ; mirror of MN3u
XMP4d edge_dn dn vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; mirror of MP4u

* Drive dn and dnb
* The drivers pull up hard and down weakly, so dn and dnb cross high and both NMOS switches conduct
* through the crossing.
XMP6d dnx edge_dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of MP6u
XMN6d dnx edge_dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror of MN6u
XMP7d edge_dnd vss edge_dn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; TG, delay of the first stage
XMN7d edge_dnd vdd edge_dn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TG, half the PMOS
XMP5d dn edge_dnd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; fast rise into the 16 um switch gate and wire
XMN5d dn edge_dnd vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; weak fall
XMP8d dnb dnx vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; same load as dn
XMN8d dnb dnx vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; same load as dn

* Reset when both edge nodes are low or en is low
XMR1 rst_mid edge_up vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; series pair, sets the reset rise time
XMR2 rst edge_dn rst_mid vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; series pair, sets the reset rise time
XMR3 rst en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds reset with en low, speed not needed
XMR4 rst edge_up en_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; releases reset as either edge node rises
XMR5 rst edge_dn en_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; releases reset as either edge node rises
XMR6 en_mid en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; in series with both, twice their width

* Wire loads
XCw1 rst vss cparasitic c=3f
XCw2 edge_up vss cparasitic c=2f
XCw3 edge_dn vss cparasitic c=2f
XCw4 ref vss cparasitic c=2f
XCw5 div vss cparasitic c=2f
XCw6 en vss cparasitic c=2f
XCw7 upx vss cparasitic c=1f
XCw8 dnx vss cparasitic c=1f
XCw9 edge_upd vss cparasitic c=1f
XCw10 edge_dnd vss cparasitic c=1f

.ends pfd
