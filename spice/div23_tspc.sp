* TSPC divide-by-2/3 cell

.subckt div23_tspc ci co p modin modout en vdd vss

* enable inverter
XMenable_n enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static control, minimum drive
XMenable_p enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static control, minimum drive

* enable latch, transparent while ci is low
* The footer takes en through this latch, so evaluation starts or stops only at a whole high phase. An en edge
* inside the high phase would leave bx half discharged and co floating at mid-rail into the next cell's clock.
XMlatch_in_p latch_in_stack en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static input, minimum stack
XMlatch_in_clock enable_hold ci latch_in_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum clock load
XMlatch_in_n enable_hold en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static input, minimum
XMlatch_out_clock latch_out_stack ci vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; charges the footer gate within a low phase
XMlatch_out_p enable_latched enable_hold latch_out_stack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; charges the footer gate within a low phase
XMlatch_out_n enable_latched enable_hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; discharges the footer gate within a low phase

* count flop, co = not (co or modout and p)
* The first stage has a single clocked pull-up and is ratioed against its NMOS network, which saves the
* four-high PMOS stack. It fights only during the low phase, where the footer keeps it from reaching bx.
* The pull-up is cut while en is low, because modout held high would otherwise let it fight the stack
* in every cell whose p is high.
XMax_up ax ci ax_pull vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; two in series, as weak as one 0.6 um, ax stays below 0.2 V against one NMOS
XMax_enable ax_pull enable_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; two in series, as weak as one 0.6 um
XMax_co ax co vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; overrides the pull-up, unclocked as in every TSPC first stage
* Keep p above modout in this stack. With modout on top, its rising edge shared charge from ax_stack onto the
* floating ax and let bx droop within the high phase.
XMax_p ax p ax_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series, still overrides the pull-up
XMax_mod ax_stack modout vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series, still overrides the pull-up
XMbx_up bx ci vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge of bx within the low phase
XMbx_down bx ax foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast fall of bx, first of the two stages to co
XMco_up co bx vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; rising edge of co, drives the next cell clock directly
XMco_clock co ci co_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; falling edge of co into the next cell clock
XMco_down co_stack bx vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; falling edge of co into the next cell clock
XMco_reset co enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds co low in reset, static

* shared clock and enable footer of bx and bm
* Both evaluation stacks share one clocked footer. A path from bx to bm through it needs ax and am high
* together, and then both nodes discharge anyway. With en low neither node can fall, so both stay precharged.
XMfoot_clock foot ci foot_enable vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; carries both evaluation currents
XMfoot_enable foot_enable enable_latched vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; static, low drop under both stacks

* modulus flop, modout = co and modin
* modin drives the evaluation stack instead of the latch, so a late modin delays modout rather than being missed.
XMam_up am_stack co_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; latches co in the low phase, light load on co_n
XMam_clock am ci am_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; latches co in the low phase, light load on co_n
XMam_down am co_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; latches co in the low phase, light load on co_n
XMbm_up bm ci vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge of bm within the low phase
XMbm_down bm am bm_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; three in series, late modin still discharges bm
XMbm_modin bm_stack modin foot vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; three in series, late modin still discharges bm
XMmod_up modout bm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; rising edge of modout into the previous cell
XMmod_clock modout ci mod_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; falling edge of modout
XMmod_down mod_stack bm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; falling edge of modout
* modout is held high in reset, the value after an output edge of the chain, so the first division
* after the release reads p. ci must stay low while en is low, as the CML cell's co does.
XMmod_reset modout en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds modout high in reset, static

* co inverter for the modulus latch
XMco_n_down co_n co vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; light load on co
XMco_n_up co_n co vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u  ; light load on co

* wire loads
XCw1 co vss cparasitic c=3f  ; 30 um to the next cell
XCw2 modout vss cparasitic c=3f  ; 30 um to the previous cell
XCw3 co_n vss cparasitic c=1f  ; 10 um inside the cell
XCw4 foot vss cparasitic c=1f  ; 10 um between the two stacks
XCw5 bx vss cparasitic c=0.5f  ; 5 um inside the cell
XCw6 enable_latched vss cparasitic c=1f  ; 10 um to the footer

.ends div23_tspc
