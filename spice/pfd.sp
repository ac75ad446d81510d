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
* upb follows the edge node through an always-on TG sized to the delay of the up inverter. The keeper holds both while ref is low.
XMP5u up edge_up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 20 fF pump switch load in about 25 ps
XMN5u up edge_up vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; 20 fF pump switch load in about 25 ps
XMP6u upb vss edge_up vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; TG, sized for equal up and upb edges
XMN6u upb vdd edge_up vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; TG, sized for equal up and upb edges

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
XMP5d dn edge_dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; mirror of MP5u
XMN5d dn edge_dn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; mirror of MN5u
XMP6d dnb vss edge_dn vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; TG, wider than MP6u for the NMOS switch load
XMN6d dnb vdd edge_dn vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; TG, wider than MN6u for the NMOS switch load

* Reset when both edge nodes are low or en is low
XMP7 rst_mid edge_up vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; series pair, sets the reset rise time
XMP8 rst edge_dn rst_mid vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; series pair, sets the reset rise time
XMP9 rst en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds reset with en low, speed not needed
XMN7 rst edge_up en_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; releases reset as either edge node rises
XMN8 rst edge_dn en_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; releases reset as either edge node rises
XMN9 en_mid en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; in series with both, twice their width

* Wire loads
XCw1 rst vss cparasitic c=3f
XCw2 edge_up vss cparasitic c=2f
XCw3 edge_dn vss cparasitic c=2f
XCw4 ref vss cparasitic c=2f
XCw5 div vss cparasitic c=2f
XCw6 en vss cparasitic c=2f

.ends pfd
