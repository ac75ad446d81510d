* Loop filter without its R3 (a garbled netlist for the model bench tests)

.subckt loopfilter cp vtune vlow vhigh preset_low preset_high vss

* filter
XR1 cp c1 vss rppd w=2u l=63.2u  ; 8.2 kOhm
XC1a c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC1b c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC1c c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC1d c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC1e c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC1f c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC1g c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC1h c1 vss cap_cmim w=57.7u l=57.7u  ; 5 pF, eight make C1 of 40 pF
XC2 cp vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF
XCwCp cp vss cparasitic c=10f
XCwVtune vtune vss cparasitic c=10f

* preset switches on the C1 plate
* Switch C1 directly rather than cp, because charging 40 pF through R1 alone takes 1.44 us to reach 5 mV.
XMPresetLow c1 preset_low vlow vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; about 1 kOhm at 0.4 V
* Drive the PMOS pair from an inverter on vhigh, because the block has no vdd and an NMOS passes 0.8 V poorly.
* Clamp the middle node to vlow while open, so the inner PMOS sees a negative gate drive and leaks little into C1.
XMPresetHighOut hm phb vhigh vhigh sg13_lv_pmos w=24u l=0.3u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u  ; two in series give about 1.5 kOhm at 0.8 V
XMPresetHighIn c1 phb hm vhigh sg13_lv_pmos w=24u l=0.3u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u  ; two in series give about 1.5 kOhm at 0.8 V
XMPresetHighClamp hm phb vlow vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; carries only the outer leakage
XMInvP phb preset_high vhigh vhigh sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives one gate
XMInvN phb preset_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; drives one gate
XCwC1 c1 vss cparasitic c=10f

.ends loopfilter
