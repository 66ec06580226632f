Bit slice
=========

``uctile_dff`` is a static master-slave flip-flop with no reset and no clock inverter of its own.
It is clocked by the two phases of the macro's spine, CKP (equal to CK) and CKN (its complement), which the clock driver slice makes once for every bit of a row.
Q takes the value of D on the rising edge of CKP.

Ports
-----

=====  =========  ===============================================================
Port   Direction  Use
=====  =========  ===============================================================
D      input      data, Metal2 pin over the input inverter's gate (x 0.72 um)
CKP    input      clock phase equal to CK, Metal3 spine track at y 2.94 um
CKN    input      clock phase opposite to CK, Metal3 spine track at y 0.84 um
Q      output     data out, Metal2 pin over the output strip (x 4.08 um)
VDD    supply     Metal1 rail at y 3.78 um
VSS    supply     Metal1 rail at y 0
=====  =========  ===============================================================

CKP and CKN must be complements.
The slice tolerates skew between them up to its race margin (below), and the clock driver must hold the skew within ``race_skew_bound_ps`` of ``magic/template.tcl`` (60 ps) at every bit.

Circuit
-------

Both latches are clocked inverters (C2MOS).
D drives one inverter (DN), the master's clocked inverter drives the master node M while CKP is low, and a clocked feedback inverter holds M while CKP is high.
The slave's clocked inverter passes M to S while CKP is high and a clocked feedback inverter holds S while CKP is low.
Q is driven by an inverter from S, so the output load never reaches the latch.

=========================  =======  =======  ==================================
Devices                    NMOS W   PMOS W   Gates
=========================  =======  =======  ==================================
input inverter D to DN     0.30     0.30     D
master input C1 to M       0.30     0.30     DN (data), CKN / CKP (clock, 0.15)
master hold F1 to M        0.30     0.30     MB (data), CKP / CKN (clock, 0.15)
inverter M to MB           0.30     0.30     M
slave input C2 to S        0.30     0.30     M (data), CKP / CKN (clock, 0.15)
slave hold F2 to S         0.30     0.30     SB (data), CKN / CKP (clock, 0.15)
inverter S to SB           0.30     0.30     S
output inverter S to Q     0.30     0.30     S
=========================  =======  =======  ==================================

Every device has L = 0.13 um.
Each clock device is 0.15 um wide, the least width of ``sg13_lv_nmos`` and ``sg13_lv_pmos``, because the charge on CKP and CKN is what the library sells.
The clock device of each stack stands next to the latch node, and the data devices are 0.30 um, the narrowest finger that the device generator contacts without widening its strips.
The schematic is ``cells/uctile_dff.cdl``.

Choice of latch form
--------------------

The form was chosen by a schematic study that sets the C2MOS latches beside a transmission-gate form with the same devices where the two share one (``study/uctile_dff_tg.spice``).
The study runs the race cases of the slice's bench on both forms and measures the charge drawn from CKP and CKN and the delay from CKP to Q.
The table gives the figures from ``tclsh study/latch_forms.tcl`` at commit 2e2ac5f (schematic netlists with the kit's models, no parasitics), which writes them to ``reports/latch_forms.md``.

=================  ==========  =====================  ===================  ===============
Form               Corner      Least race margin      CKP and CKN charge   CK to Q, rise /
                               (ps)                   per cycle, D held    fall (ps)
                                                      (fC)
=================  ==========  =====================  ===================  ===============
C2MOS              typ         118                    0.92 + 0.92          190 / 207
C2MOS              slow        174                    0.79 + 0.79          308 / 351
C2MOS              fast        89                     1.06 + 1.06          125 / 134
transmission gate  typ         81                     0.92 + 0.95          212 / 163
transmission gate  slow        112                    0.79 + 0.81          347 / 265
transmission gate  fast        65                     1.06 + 1.09          136 / 109
=================  ==========  =====================  ===================  ===============

The clock charge is the same to within 3 % for both forms, because each has eight clock devices of the same width.
The C2MOS form has the larger race margin at every corner, so it was chosen.
With both phases high, its master can only pull M low and its slave can only pull S low, so a new D cannot pass through both latches while the phases overlap.
Its margin is lost only while a slow CKP edge leaves both clock devices of a stack partly on.
The transmission gates are faster from CK to Q, which the slice does not need.

Race margin and skew bound
--------------------------

The race bench ``benches/race.tcl`` runs on the extracted slice at every corner under ``signoff run signoff/uctile.toml``.
It finds, to 1 ps, the largest skew of CKN against CKP at which Q keeps the captured value through the next edge.
It does so for both data values, with the skew on the rising or the falling edge of CKP, in both directions, and with spine edges of 30 ps and 150 ps (20 to 80 %).
Each transient holds three copies of the slice on the same clocks, in which D turns 20 ps after the capturing edge, at the edge (0 ps), and at the hold limit that the committed Liberty of the corner gives for that spine edge and data edge.
A case's range runs from zero skew to half the 2 ns clock period less one full edge.
The search steps up through the range at 16 points until every copy has flipped once and then bisects each copy's bracket, because some cases hold again near the end of the range, where a phase becomes too short to pass anything.
The case that sets the least margin with D at 20 ps is then simulated at its margin less 2 ps, where Q must hold, and plus 2 ps, where Q must flip.

=====================  ======  ======  ======
Least margin (ps)      typ     slow    fast
=====================  ======  ======  ======
D turning at 20 ps     196     311     136
D turning at 0 ps      174     286     114
D at the hold limit    66      108     47
=====================  ======  ======  ======

Every least margin is set by a case with D going from 1 to 0 and CKN late on the rising edge.
These figures came from ``signoff run signoff/uctile.toml``, run whole by ``.ci/run`` on a clean clone of commit 3e37556 (``build/signoff/uctile/spec/race/CORNER/command.log``).
The skew bound of the template, 60 ps, is under half of the least margin with D at 20 ps, and a binding ``[[spec]]`` row holds that margin to at least twice the bound (120 ps) at every corner.
A second binding row holds the margin with D at 0 ps and at the hold limit to the same 120 ps, and it fails at every corner.
The hold is characterised with CKN the exact complement of CKP, so with D at the hold limit at fast the value is lost at 48 ps of late CKN, inside the 60 ps bound.
That row stands on ``signoff/pending`` until the single-phase bit slice, which has no skew between phases, replaces this slice.

Timing
------

The slice's Liberty at typ, slow and fast is in ``lib/``, its figures at a glance are in ``doc/datasheets/uctile_dff.md``, and ``doc/characterisation.rst`` gives how they are measured.
Setup and hold are the data times at which CK to Q has grown by 10 % over its value with D long settled.
The setup time is long beside the CK to Q delay (0.37 to 0.47 ns with D rising against about 0.2 ns at typ), because the new value must pass the input inverter and the master's clocked inverter, whose 0.15 um clock devices are in series with its data devices, before the feedback closes.
The hold time is negative (-0.09 to -0.32 ns at typ), so D may change before the edge, and the window in which D must be stable is 0.10 to 0.23 ns wide.
The Verilog model's specify block is written from the typical Liberty by ``char/specify.tcl``.

Layout
------

The slice is 16 sites (7.68 um) wide and one row (3.78 um) high.
Every transistor comes from the PDK's Magic generators, one device to a call, and neighbouring devices share a contacted strip.
Each row of the slice holds two chains of six devices: the master (input inverter, master latch and the M to MB inverter) and the slave (output inverter, slave latch and the S to SB inverter).
The NMOS strips sit 0.37 um above the bottom of the NMOS band and the PMOS strips 0.37 um below the top of the PMOS band.
This leaves room on the rail side for the gate contacts of the clock devices, so the clock stubs to the spine stay clear of the middle of the slice.
The gate contacts of the data devices face the middle of the slice.

The phases of each clock column are the same for its NMOS and its PMOS device, so the two gates are one poly line.
As a result, the data gates of C1 and F1 (and of C2 and F2) cross between the rows, which is routed in the middle of the slice on Metal1, Metal2 and three local Metal3 tracks.
CKN is on the lowest spine track (y 0.84 um) and CKP on the highest (y 2.94 um), as far apart as the spine band allows, because the two phases swing in opposite directions.
Nothing of Metal2 or Metal3 comes within the 0.46 um rail halo, and nothing above Metal3 is drawn.
One ptap island lies under VSS and one ntap island under VDD, both at the middle of the slice.

The slices of a macro abut.
``uctile_dff_array`` places four of them as a macro does, two upright above the shared VSS rail and two mirrored below it, and it passes the PDK's DRC and LVS in ``signoff run signoff/devices.toml``.
``uctile_halo_test`` places a slice under the block's Metal1-to-TopMetal1 via stacks on both of its rails, and it is clean in the PDK's DRC.
