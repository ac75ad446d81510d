* Divider restart

.subckt restart request clk tapp tapn en ib vdd vss

* bias diode
XMdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror unit, 50 uA at 0.56 V
XCbias ib vss cap_cmim w=10u l=10u  ; 150 fF holds the mirror gate against tail kickback

* request and clock inverters
XMrequest_n_n request_n request vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
XMrequest_n_p request_n request vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum
XMclk_n_n clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small load on the converter output
XMclk_n_p clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small load on the converter output
XMclk_b_n clk_b clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives four gate pairs
XMclk_b_p clk_b clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives four gate pairs

* converter-clocked flop, master transparent while clk is low
* request is both data and clear, so q rises on the first converter edge after request and falls with it.
XMm_pass_n request clk_n master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates
XMm_pass_p request clk_b master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates
XMm_nand_p1 master_n master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand of master and request
XMm_nand_p2 master_n request vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand of master and request
XMm_nand_n1 master_n master m_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; two in series
XMm_nand_n2 m_stack request vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; two in series
XMm_keep_n master_fb master_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; feedback inverter, minimum
XMm_keep_p master_fb master_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; feedback inverter, minimum
XMm_back_n master_fb clk_b master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates
XMm_back_p master_fb clk_n master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates

* slave, transparent while clk is high
XMs_pass_n master_n clk_b slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates
XMs_pass_p master_n clk_n slave vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates
XMs_nor_p1 s_stack slave vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series, drives the retime pair
XMs_nor_p2 q request_n s_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series, drives the retime pair
XMs_nor_n1 q slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; nor of slave and request_n
XMs_nor_n2 q request_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; nor of slave and request_n
XMq_n_n q_n q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; feedback and the other retime gate
XMq_n_p q_n q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; feedback and the other retime gate
XMs_back_n q_n clk_n slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates
XMs_back_p q_n clk_b slave vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum transmission gates

* retime master at the tap, transparent while tapp is low
* The pairs take q and q_n at full CMOS swing. The clock pairs are kept small because they add to
* the tap buffer's load beside the first divider cell.
XMatail a_tail ib vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; 3 units, 150 uA
XMaclock a_data tapn a_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; steers 150 uA with the 0.25 V tap swing
XMahold a_hold tapp a_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; steers 150 uA with the 0.25 V tap swing
XMadata a_n q a_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; full-swing input
XMadata_n a q_n a_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; full-swing input
XMakeep a_n a a_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XMakeep_n a a_n a_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XRaload a vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing
XRaload_n a_n vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing

* retime slave, transparent while tapp is high
XMbtail b_tail ib vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; 3 units, 150 uA
XMbclock b_data tapp b_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as in the master
XMbhold b_hold tapn b_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as in the master
XMbdata b_n a b_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; switches 150 uA with 0.48 V
XMbdata_n b a_n b_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; switches 150 uA with 0.48 V
XMbkeep b_n b b_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XMbkeep_n b b_n b_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XRbload b vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing
XRbload_n b_n vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing

* second retime stage
* A converted edge near the retime's decision point leaves a and b between the rails for a while, and en
* then reaches div23_cml at any point of its clock, that cell's own decision point included, which can
* start the chain from a wrong state. The second master-slave pair gives the first one a whole tap period
* to settle, for one VCO period more latency.
XMdtail d_tail ib vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; 3 units, 150 uA
XMdclock d_data tapn d_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as in the first master
XMdhold d_hold tapp d_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as in the first master
XMddata d_n b d_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; switches 150 uA with 0.48 V
XMddata_n d b_n d_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; switches 150 uA with 0.48 V
XMdkeep d_n d d_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XMdkeep_n d d_n d_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XRdload d vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing
XRdload_n d_n vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing
XMetail e_tail ib vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; 3 units, 150 uA
XMeclock e_data tapp e_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as in the first slave
XMehold e_hold tapn e_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as in the first slave
XMedata e_n d e_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; switches 150 uA with 0.48 V
XMedata_n e d_n e_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; switches 150 uA with 0.48 V
XMekeep e_n e e_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XMekeep_n e e_n e_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XReload e vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing
XReload_n e_n vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing

* retimed edge to CMOS
XMctail c_tail ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 units, 100 uA
XMcpair c_up e c_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switches the tail with 0.48 V
XMcpair_n c_down e_n c_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switches the tail with 0.48 V
XMcup_diode c_up c_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; low impedance pair load
XMcup_out c_out c_up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:2 pull-up
XMcdown_diode c_down c_down vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; low impedance pair load
XMcdown_copy c_turn c_down vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:1 copy
XMcturn c_turn c_turn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nmos side of the pull-down mirror
XMcdown_out c_out c_turn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:2 pull-down

* enable out, gated by request
* The gate lets en fall as soon as request falls, whatever state the retime latches hold.
XMg_p1 g_n c_out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand of the retimed edge and request
XMg_p2 g_n request vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand of the retimed edge and request
XMg_n1 g_n c_out g_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; two in series
XMg_n2 g_stack request vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; two in series
XMen_n en g_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; four divider cells and their route, about 40 fF
XMen_p en g_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  ; four divider cells and their route, about 40 fF

* wire loads
XCwclk clk_b vss cparasitic c=1f
XCwq q vss cparasitic c=2f
XCwq_n q_n vss cparasitic c=2f
XCwa a vss cparasitic c=2f
XCwa_n a_n vss cparasitic c=2f
XCwb b vss cparasitic c=2f
XCwb_n b_n vss cparasitic c=2f
XCwd d vss cparasitic c=2f
XCwd_n d_n vss cparasitic c=2f
XCwe e vss cparasitic c=2f
XCwe_n e_n vss cparasitic c=2f
XCwc_out c_out vss cparasitic c=1f
XCwbias ib vss cparasitic c=4f
XCwtapp tapp vss cparasitic c=3f
XCwtapn tapn vss cparasitic c=3f

.ends restart
