# Static offset of the detector and pump

The row pump_offset is measured by bench/detector_pump.sp. In that deck the detector drives the
pump into the loop filter. The filter is pre-charged to 0.40, 0.60 or 0.80 V, and the pump is biased
as in spice/pll.sp (50 uA into ib, code 10). The divider pulse is stepped by -40, -20, 0, +20 and
+40 ps, and the net charge into the filter is integrated over the third reference cycle. A straight
line through the five points gives the zero. The worst zero over the three tuning voltages is
printed as offset_ps. A positive offset means the divider must lag the reference.

Every figure below is from a schematic run of that deck, by hand or through `signoff sim`.
Offsets are listed for vtune 0.40 / 0.60 / 0.80 V. The charge at zero divider offset is given in
parentheses where it was read. Attempts 0 to 5 ran with a 20 ps step cap. Attempt 6 was run
with both caps: at typ the 20 ps cap gave 5.7 / 1.1 / -2.4 ps, and 10 ps and 5 ps both gave about
3.8 / 0.7 / -2.8 ps. The deck therefore uses 10 ps.

| Attempt | Change | typ | slow | fast |
|---|---|---|---|---|
| 0 | detector and pump of the lock run | +83 / +88 / +62 ps (-21 / -25 / -19 fC) | +118 / +127 / +120 ps (-28 / -33 / -31 fC) | +79 / +72 / +38 ps (-19 / -19 / -13 fC) |
| 1 | detector outputs in two stages: an inverter and an 8/4 um driver for upb and dnb, a TG of 1.4/0.7 um and an 8/4 um driver for up and dn | -5 / -12 / -11 ps | -13 / -13 / +7 ps | -6 / -11 / -16 ps |
| 2 | attempt 1 with drivers that cross low on the PMOS side (4 um P, 6 um N) and high on the NMOS side (12 um P, 2 um N), TG 1.2/0.6 um on the up side and 2/1 um on the dn side | -3 / -5 / -2 ps | -14 / -11 / +10 ps | 0 / -5 / -7 ps |
| 3 | attempt 2 with weaker rising edges on the PMOS side (2.5 um P) and weaker falling edges on the NMOS side (1.2 um N) | -4 / 0 / +3 ps | -12 / -6 / +19 ps | not run |
| 4 | held-node buffer: tail doubled, or pair at 32/1 um and mirror at 16/2 um | | no change, the held node stays 25 mV below out at 0.80 V | |
| 5 | attempt 3 with the held-node buffer made a symmetrical OTA with a cascoded NMOS mirror, up-side TG 1.2, 1.4 and 1.3 um | TG 1.3 um: +6 / +1 / -2 ps | TG 1.3 um: -4 / -8 / -6 ps | TG 1.3 um: +8 / +4 / -2 ps |
| 6 | attempt 5 with TG 1.3 um, 10 ps step cap | +3.7 / +0.6 / -2.6 ps (-0.44 / -0.06 / +0.51 fC) | -3.9 / -7.7 / -5.8 ps (+0.78 / +1.59 / +0.91 fC) | +7.4 / +5.9 / -1.5 ps (-1.47 / -1.66 / +0.20 fC) |
| 7 | attempt 6 with the PMOS devices of the buffer at l = 1 um (final) | +3.8 / +0.7 / -2.2 ps (-0.45 / -0.09 / +0.39 fC) | -3.8 / -7.5 / -4.8 ps (+0.80 / +1.58 / +0.76 fC) | +7.5 / +6.2 / -1.1 ps (-1.41 / -1.62 / +0.09 fC) |

The detector's reset pulse (overlap of up and dn at half supply, zero offset, vtune 0.60 V) went
from 168 / 233 / 122 ps (typ / slow / fast) in attempt 0 to 90 / 122 / 61 ps in attempt 7. Part
of that drop comes from the skewed output edges, which move the half-supply crossings.

## Cause

In the detector of attempt 0, upb and dnb were driven from the edge node through a TG of 1.6/0.8 um
straight into the gate of a 24 um PMOS switch and its wire (about 55 fF). At typ, upb took about
120 ps to fall from 0.95 to 0.25 V, and it was below 0.25 V for only about 40 ps of a 170 ps pulse.
The up switch conducts only when upb is below its common node less a threshold (about 0.35 V at
out = 0.60 V). Its dummy, however, turned off as soon as up rose through the same level. The up
side therefore delivered 10.6 fC a cycle and the dn side 35.4 fC, so the divider had to lag by
about 85 ps to balance them. Meanwhile the common node of the PMOS switches rose from 0.70 to
0.88 V with both switches off.

Once each output had its own driver, the rest of the charge came from the crossing of each switch
pair and from the held dummy node. When both switches of a side are off, their common node runs
away and the cascode loses current. The drivers are therefore skewed so that up and upb cross low
and dn and dnb cross high, and both switches of a side conduct through the crossing. While both
conduct, the current splits between out and the dummy node according to their voltages. The
five-transistor buffer of attempt 0 left the dummy node 22 mV above out at 0.35 V and 26 mV below
it at 0.80 V (slow). With an ideal dummy node in attempt 2, the charge at zero offset at slow moved
from +2.3 / -1.5 fC to +0.6 / +3.2 fC at 0.40 / 0.80 V, which confirmed the buffer as a cause. Its
own systematic offset dominated, because the NMOS pair had one drain on a PMOS diode and the other
on the output.

The symmetrical OTA puts both pair drains on PMOS diodes. Its NMOS output mirror is cascoded from
ib, because even at l = 2 um that mirror lost about 4 uA to drain voltage at slow. The dummy node
then follows out within +3.5 / -7.2 mV (slow), +2.8 / -3.3 mV (typ) and +2.9 / -2.1 mV (fast) over
0.35 to 0.80 V. The PMOS devices of the buffer are kept at l = 1 um for phase margin. At l = 2 um
they loaded the diode nodes with about 1.3 pF, and a 20 mV step at out overshot by 5 mV at slow and
11 mV at fast. At l = 1 um the overshoot is 2.9 mV at fast and none at slow.

The up-side TG sets the balance between the sides. The remaining spread over vtune is about 6 ps at
typ, 9 ps at fast and 4 ps at slow. It comes from the switch thresholds, which move with out,
relative to the fixed crossings of the gate pairs.
