* Switched-load DTC

.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 en vdd vss

* input gate and buffer
XMP1 ina in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the kit inv_4
XMP2 ina en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XMP1
XMN1 ina in stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stacked pair, fall near rise
XMN2 stack en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stacked pair
XMP3 drive ina vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; drives about 25 fF of weak-stage gates
XMN3 drive ina vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; sharp rise starts the ramp
XCw1 drive vss cparasitic c=2f  ; 20 um to the weak stage

* weak driver
* The ramp is set by the poly resistor rather than by a starved device, because rppd moves only
* 10% over the corners while a saturated lv device moves about 2.5 times.
XMP4 ramp drive vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; resets 1.4 pF within 3 ns at slow
XMN4 foot drive vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; on resistance under 10% of XR1
XR1 ramp foot vss rppd w=2u l=14u  ; 1.86 kOhm sets the step with 2.1 fF units
XCw2 ramp vss cparasitic c=4f  ; 40 um across the capacitor array

* fixed load
* The restoring inverter lags the ramp by a time that grows more slowly than the ramp, so the delay
* bows by 6 LSB when the ramp's time constant spans 9:1 over the codes. The fixed 0.73 pF keeps the
* span under 2.4:1, which leaves less than 1 LSB.
XCfix ramp vss cap_cmim w=22u l=22u

* switched capacitors
* Each bit is one cmim sized for a binary ratio of delay steps in the all-code sweep of bench/dtc.sp,
* which puts bits 4 to 7 up to 0.5% below a binary ratio of area (bit 0 is near the kit's 1.14 um
* minimum). Every switch is made of 0.15 um fingers, so its junction and on resistance scale with
* the bit and the off-state residue stays binary too.
XC0 ramp bot0 cap_cmim w=1.145u l=1.145u  ; unit, 2.15 fF
XC1 ramp bot1 cap_cmim w=1.635u l=1.63u  ; 2 units
XC2 ramp bot2 cap_cmim w=2.33u l=2.335u  ; 4 units
XC3 ramp bot3 cap_cmim w=3.32u l=3.32u  ; 8 units
XC4 ramp bot4 cap_cmim w=4.71u l=4.71u  ; 16 units
XC5 ramp bot5 cap_cmim w=6.68u l=6.68u  ; 32 units
XC6 ramp bot6 cap_cmim w=9.465u l=9.465u  ; 64 units
XC7 ramp bot7 cap_cmim w=13.4u l=13.4u  ; 128 units
XMS0 bot0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u  ; unit switch, 2 fingers
XMS1 bot1 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u  ; 2 units
XMS2 bot2 d2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u  ; 4 units
XMS3 bot3 d3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u  ; 8 units
XMS4 bot4 d4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u  ; 16 units
XMS5 bot5 d5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u  ; 32 units
XMS6 bot6 d6 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=128 as=3.693p ad=3.648p ps=68.74u pd=67.84u  ; 64 units
XMS7 bot7 d7 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=256 as=7.341p ad=7.296p ps=136.58u pd=135.68u  ; 128 units

* restoring inverter and output buffer
XMP5 sharp ramp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; trips early and fast on the slow ramp
XMN5 sharp ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; only resets sharp
XMP6 sharpb sharp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on sharp
XMN6 sharpb sharp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load on sharp
XMP7 out sharpb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 35 ps rise into 31 fF
XMN7 out sharpb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; falling edge of similar speed
XCw3 out vss cparasitic c=1f  ; local strap to the pin

.ends dtc
