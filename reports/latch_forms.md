# Latch form of the bit slice

The bit slice's latches are clocked inverters (C2MOS), exactly as in `cells/uctile_dff.cdl`. This study sets them beside a transmission-gate form with the same device sizes where the two forms share a device (`study/uctile_dff_tg.spice`, which is not a product cell). Both are schematic netlists simulated in ngspice with the kit's models and no parasitics, so the figures rank the forms and do not sign off the layout.

Made by `tclsh study/latch_forms.tcl` from the project root at commit 2e2ac5f.

## Race margin and CK to Q

The race margin is the least over the cases of `benches/race.tcl`, the race bench of the extracted slice: both data values, the skew of CKN on the rising or the falling CKP edge, both signs, and spine edges of 30 ps and 150 ps (20 to 80 %), with 5 fF on Q. A margin is the largest skew up to which Q keeps the captured value, to 1 ps. A margin that equals the case's range means that the case held over the whole range. CK to Q runs from CKP rising through 50 % to Q through 50 %, with 30 ps spine edges and 10 fF on Q. A case is named by its data value, the CKP edge that carries the skew, whether CKN is late or early, and the spine edge (d1_rise_late_30ps).

Near the end of its range a late rising-edge case can hold again, because the slave's phase becomes too short to pass the corrupted master. The search therefore scans the range upwards at 16 points for the first failure and bisects that bracket, rather than trusting the range end.

| form | corner | least race margin (ps) | set by | failing cases | CK to Q, Q rising (ps) | CK to Q, Q falling (ps) |
|---|---|---|---|---|---|---|
| C2MOS | typ_1p20V_25C | 118 | d1_rise_late_30ps | 0 | 190.2 | 206.7 |
| C2MOS | slow_1p08V_125C | 174 | d1_rise_late_30ps | 0 | 308.1 | 350.7 |
| C2MOS | fast_1p32V_m40C | 89 | d1_rise_late_30ps | 0 | 125.3 | 134.3 |
| transmission-gate | typ_1p20V_25C | 81 | d0_rise_late_30ps | 0 | 212.1 | 162.9 |
| transmission-gate | slow_1p08V_125C | 112 | d0_rise_late_30ps | 0 | 347.3 | 265.1 |
| transmission-gate | fast_1p32V_m40C | 65 | d0_rise_late_30ps | 0 | 136.1 | 108.6 |

The C2MOS form has the larger least race margin at all 3 corners.

## Clock charge per cycle

Each clock pin's charge is the charge drawn from its ideal source over the pin's high phase, from one ramp before its rising edge, where the source delivers its energy. It is the mean of two cycles after two cycles to settle, with 30 ps edges and 10 fF on Q. D is held low, or toggles midway through every low phase of CKP, so the two cycles capture a zero and a one. Values are in fC.

| form | corner | CKP, D held | CKN, D held | CKP, D toggling | CKN, D toggling |
|---|---|---|---|---|---|
| C2MOS | typ_1p20V_25C | 0.916 | 0.917 | 0.827 | 0.835 |
| C2MOS | slow_1p08V_125C | 0.786 | 0.787 | 0.708 | 0.720 |
| C2MOS | fast_1p32V_m40C | 1.057 | 1.057 | 0.957 | 0.968 |
| transmission-gate | typ_1p20V_25C | 0.918 | 0.945 | 0.871 | 0.870 |
| transmission-gate | slow_1p08V_125C | 0.787 | 0.810 | 0.749 | 0.749 |
| transmission-gate | fast_1p32V_m40C | 1.057 | 1.089 | 1.006 | 1.006 |
