* CML divide-by-2/3 cell

.subckt div23_cml cip cin p modin modout co en en_tail ib vdd vss

* bias diode and enables
* en_tail clamps the mirror gate and sinks the reference, so every tail and hold sink is off in standby.
* The tails then take 6 to 30 ns to settle, so en_tail must rise well before en, as the tap buffer's
* enable does. While en alone is low the tails stay biased, and the first division after the release
* runs at full current.
XMdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror unit, 50 uA at 0.56 V
XMclamp ib tail_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sinks the reference and holds tails off in standby
XMtail_n tail_n en_tail vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, static
XMtail_p tail_n en_tail vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, static
XMenable_n enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, static
XMenable_p enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, static
XCbias ib vss cap_cmim w=10u l=10u  ; 150 fF holds the mirror gate against tail kickback

* mid-swing reference for the single-ended gate inputs
* The latch tails run at a low drain voltage and give less than their nominal current, so 2.5 units put vref
* near the middle of the swing. With 3 units it sat 0.05 V low at slow, and after the divide by 3 at the start of a
* division the toggle master evaluated 0 from its two low inputs only 0.05 V apart.
XMreftail vref ib vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u  ; 2.5 units
XRref vdd vref vss rppd w=1u l=6.9u  ; same as the latch loads
XCref vref vss cap_cmim w=10u l=10u  ; 150 fF absorbs clock kickback

* modin inverter
XMmodin_n modin_n modin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives one data gate
XMmodin_p modin_n modin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives one data gate

* p edge spread over the swallow gate
* While p is low, tm_swallow floats up to about 1.0 V through eoc. A sharp p edge during an evaluation dumps
* that charge into tm_data and costs one toggle at slow, so the gate is fed through 20 kOhm to spread the
* dump over several clock periods.
XRp p p_slow vss rppd w=1u l=77u  ; 20 kOhm, p_slow within 0.12 V of its end value about 2 ns after p at slow

* toggle master, next = not state or (eoc and p)
* The latch loads are sized for the bcs resistors under a fixed reference. With 1.6 kOhm loads the toggle
* ring settled at 0.17 V on next at slow_bcs, co_out stayed above 0.27 V and the first TSPC cell lost cycles.
XMtmtail tm_tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  ; 6 units, 300 uA
XMtmclock tm_data cin tm_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMtmhold tm_hold cip tm_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMtmstate_n next_n state_n tm_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; single-ended against vref
XMtmeoc next_n eoc tm_swallow vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; single-ended against vref
XMtmp tm_swallow p_slow tm_data vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  ; CMOS gate, low drop in triode
XMtmref next vref tm_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; matches one data device
XMtmkeep next_n next tm_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XMtmkeep_n next next_n tm_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XRtmload next vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors
XRtmload_n next_n vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors

* reset into the state that follows an output edge
* While en is low the latches hold state = 0, next = 0, eoc_next = 1 and eoc = 1, with co low and modout
* high, and the TSPC cells hold co low and modout high. The first clock low phase after the release then
* raises co and reads modin and p like the one after every output edge, so the first division lasts the
* programmed ratio plus one period.
* The toggle master is the only latch whose data disagrees while held. While held, its tail runs through
* the keep pair in both clock phases, so next stays low at full swing, and tm_tail stays at its running
* level. Do not starve the tail from vdd instead: tm_tail then takes 150 to 250 ps to come down after the
* release at slow, the first transparent phase ends with next near next_n, and the ring takes up to 8 VCO
* periods to regain its swing.
XMtmsteer tm_hold steer tm_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gate above the clock high level takes the tail while held
* The steer lets go only in the master's hold phase, through a latch that is transparent while cip is high.
* A steer released late in the transparent phase leaves next and next_n close at its end, and the master
* then resolves on eoc and p (one period early at ratio 25, typ, 3.00 GHz). A release that comes in the
* transparent phase now waits for the next hold phase, whatever the delay of en at the corner, and the keep
* pair holds next low until the first full transparent phase.
XMstail st_tail ib vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; 3 units, 150 uA
XMsclock st_data cip st_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; transparent with the master's hold phase
XMshold st_hold cin st_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds through the master's transparent phase
XMsdata steer en st_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; full CMOS swing with enable_n
XMsdata_n steer_n enable_n st_data vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; full CMOS swing with en
XMskeep steer steer_n st_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XMskeep_n steer_n steer st_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration pair
XRsload steer vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing, high at vdd while held
XRsload_n steer_n vdd vss rppd w=1u l=12u  ; 3.2 kOhm, 0.48 V swing
* Each hold switch sinks into a mirror device sized for about twice what its load passes, so it pulls
* as hard as a switch to ground while the tails run and draws nothing once en_tail clamps the mirror.
XMtmforce next enable_n tm_force vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sets next low, which the keep pair then holds
XMtmforce_tail tm_force ib vss vss sg13_lv_nmos w=48u l=0.5u ng=8 as=10.2p ad=9.6p ps=56u pd=52.8u  ; 24 units, 1.2 mA
XMtsforce state enable_n ts_force vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, data agrees while held
XMtsforce_tail ts_force ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=27.5u pd=20.4u  ; 10 units, 500 uA
XMemforce eoc_next_n enable_n em_force vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, data agrees while held
XMemforce_tail em_force ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=27.5u pd=20.4u  ; 10 units, 500 uA
XMesforce eoc_n enable_n es_force vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, data agrees while held
XMesforce_tail es_force ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=27.5u pd=20.4u  ; 10 units, 500 uA

* toggle slave
XMtstail ts_tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  ; 6 units, 300 uA
XMtsclock ts_data cip ts_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMtshold ts_hold cin ts_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMtsdata state_n next ts_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; switches the tail with 0.48 V
XMtsdata_n state next_n ts_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; switches the tail with 0.48 V
XMtskeep state_n state ts_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XMtskeep_n state state_n ts_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XRtsload state vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors
XRtsload_n state_n vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors

* end-of-cycle master, next = not state and modin
XMemtail em_tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  ; 6 units, 300 uA
XMemclock em_data cin em_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMemhold em_hold cip em_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMemstate eoc_next state em_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; differential with state_n
XMemstate_n eoc_next_n state_n em_gate vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; differential with state
XMemgate em_gate modin em_data vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; CMOS gate, low drop in triode
XMemmodin eoc_next modin_n em_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; CMOS gate, takes the tail while modin is low
XMemkeep eoc_next_n eoc_next em_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XMemkeep_n eoc_next eoc_next_n em_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XRemload eoc_next vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors
XRemload_n eoc_next_n vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors

* end-of-cycle slave
XMestail es_tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  ; 6 units, 300 uA
XMesclock es_data cip es_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMeshold es_hold cin es_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; steers the tail with 0.2 V clock
XMesdata eoc_n eoc_next es_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; switches the tail with 0.48 V
XMesdata_n eoc eoc_next_n es_data vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; switches the tail with 0.48 V
XMeskeep eoc_n eoc es_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XMeskeep_n eoc eoc_n es_hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regeneration, weaker than the data pair
XResload eoc vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors
XResload_n eoc_n vdd vss rppd w=1u l=6.9u  ; 1.86 kOhm, 1.69 kOhm with bcs resistors

* clock out to CMOS
* Take co from the master latch, half an input period ahead of state, so that modin from the next cell
* returns well inside the two-period window before its sampling edge.
XMcotail co_tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  ; 6 units, 300 uA
XMcopair co_up next_n co_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; switches the tail with 0.48 V
XMcopair_n co_down next co_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; switches the tail with 0.48 V
XMcoup_diode co_up co_up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; low impedance pair load
XMcoup_out co_out co_up vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  ; 1:2 pull-up
XMcodown_diode co_down co_down vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; low impedance pair load
XMcodown_copy co_turn co_down vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 1:1 copy
XMcoturn co_turn co_turn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; nmos side of the pull-down mirror
XMcodown_out co_out co_turn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  ; 1:2 pull-down
XMcoforce co_out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, static
XMcoinv_n co co_out vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the next cell clock and 20 fF
XMcoinv_p co co_out vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; drives the next cell clock and 20 fF

* modout to CMOS
* The pull-down mirror is doubled because the pulse is only one input period wide and would shrink otherwise.
XMmotail mo_tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  ; 6 units, 300 uA
XMmopair mo_up eoc_n mo_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; switches the tail with 0.48 V
XMmopair_n mo_down eoc mo_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; switches the tail with 0.48 V
XMmoup_diode mo_up mo_up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; low impedance pair load
XMmoup_out mo_out mo_up vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  ; 1:2 pull-up
XMmodown_diode mo_down mo_down vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; low impedance pair load
XMmodown_copy mo_turn mo_down vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 1:1 copy
XMmoturn mo_turn mo_turn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; nmos side of the pull-down mirror
XMmodown_out mo_out mo_turn vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u  ; 1:4 pull-down, stronger to keep the pulse width
XMmoforce mo_out enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, static, modout high while held
XMmoinv_n modout mo_out vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the divider output line
XMmoinv_p modout mo_out vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; drives the divider output line

* wire loads
XCwstate state vss cparasitic c=8f
XCwstate_n state_n vss cparasitic c=8f
XCwnext next vss cparasitic c=4f
XCwnext_n next_n vss cparasitic c=4f
XCweoc eoc vss cparasitic c=6f
XCweoc_n eoc_n vss cparasitic c=4f
XCweoc_next eoc_next vss cparasitic c=3f
XCweoc_next_n eoc_next_n vss cparasitic c=3f
XCwvref vref vss cparasitic c=6f
XCwbias ib vss cparasitic c=8f
XCwenable_n enable_n vss cparasitic c=2f
XCwsteer steer vss cparasitic c=2f
XCwsteer_n steer_n vss cparasitic c=2f
XCwmodin_n modin_n vss cparasitic c=3f
XCwp_slow p_slow vss cparasitic c=1f
XCwco_out co_out vss cparasitic c=2f
XCwmo_out mo_out vss cparasitic c=2f
XCwco_turn co_turn vss cparasitic c=1f
XCwmo_turn mo_turn vss cparasitic c=1f
XCwcip cip vss cparasitic c=4f
XCwcin cin vss cparasitic c=4f

.ends div23_cml
