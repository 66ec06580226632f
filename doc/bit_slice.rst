Bit slice
=========

``uctile_dff`` is a static single-phase master-slave flip-flop with no reset.
It is clocked by CK alone, which the clock driver slice buffers once for every bit of a row onto one Metal3 spine track.
Q takes the value of D on the rising edge of CK.
There is no second phase, so there is no skew between phases for the driver to hold.

Ports
-----

=====  =========  ===============================================================
Port   Direction  Use
=====  =========  ===============================================================
D      input      data, Metal2 pin at x 1.68 um, beside the contact of its NMOS gate
CK     input      clock, Metal3 spine track at y 0.84 um
Q      output     data out, Metal2 pin at x 6.96 um, over the Q strips
VDD    supply     Metal1 rail at y 3.78 um
VSS    supply     Metal1 rail at y 0
=====  =========  ===============================================================

The other spine track of the template, at y 2.94 um, holds no metal of the slice, so that the reset and scan slices can carry RESET_B and SE on it.

Circuit
-------

The master's first stage MB is the complement of D while CK is low.
It drives the inverter M (the master value) and the gated clock G = !(CK & MB).
While CK is high and the master holds a 0 (MB high), G is low: it shuts the master's pull-down against D, keeps MB high, and lets the slave take the 0.
While CK is high and the master holds a 1, G stays high and the slave node S is pulled low through M and the slave's clock NMOS.
While CK is low the slave holds through Q, and the master follows D through the clock PMOS MPC.
Q is driven by an inverter from S, and Q also closes the slave's hold loop.

==================  ======  =================================================
Device              W (um)  Gate and role
==================  ======  =================================================
MPC                 0.15    CK, pull-up of the master (with MP1) and of the slave's hold (with MP7)
MP1, MN1, MN2       0.30    D and G, the master's input
MP2                 0.30    G, holds MB high while CK is high
MN3                 0.30    M, holds MB low while CK is high (through MNC)
MP4, MN4            0.30    MB, the inverter to M
MPG, MNC            0.15    CK, the gated clock G (with MP5 and MN5, gates MB)
MP6                 0.30    G, the slave takes a 0
MP7, MN6, MN7       0.30    Q and G, the slave's hold
MN8, MNS            0.30, 0.15  M and CK, the slave takes a 1
MP9, MN9            0.30    S, the output inverter
==================  ======  =================================================

Every device has L = 0.13 um, and CK drives the four 0.15 um devices MPC, MPG, MNC and MNS, the least width of ``sg13_lv_nmos`` and ``sg13_lv_pmos``.
The master's clock NMOS (MNC, shared by G and the hold of MB, which are never both on) and the slave's (MNS) are separate devices.
A single shared device would tie S to MB through MN8 and MN3 whenever the master takes a 1, and the slave would lose a held 0.
The schematic is ``cells/uctile_dff.cdl``.

While the slice holds a 1, no node moves with CK, and a cycle costs the charge of the four clocked gates.
While it holds a 0, G follows CK, and the gates on G are charged every cycle as well.

Choice of form
--------------

The form was chosen by a schematic study of four flip-flops at typ, slow, fast, fs and sf (1.08 V and 125 C for the skewed corners), with 20 ps and 150 ps clock edges and 30 mismatch samples at every corner (``tclsh study/latch_forms.tcl``, ``reports/latch_forms.md``).
The forms are the two-phase C2MOS slice that the library had before, two single-phase forms after the transistor merging of Kawai et al., "A Fully Static Topologically-Compressed 21-Transistor Flip-Flop With 75% Power Saving" (IEEE Journal of Solid-State Circuits, 2014), and a single-phase form whose gated clock is conditioned on the data.
The single-phase forms are derived here and are not the paper's schematic.

The table gives the figures at typ with 20 ps clock edges and 5 fF on Q.

==========================  ===========  ==========  ==========  ==========  =============  ======================
Form                        Clock pins   Held 0      Held 1      Toggling    CK to Q rise   Runs and samples
                            (fF)         (fJ)        (fJ)        (fJ)        / fall (ps)
==========================  ===========  ==========  ==========  ==========  =============  ======================
two-phase C2MOS             0.77 + 0.77  2.21        2.22        16.36       135 / 168      all work
compressed, shared NMOS     0.66         5.87        0.95        30.93       none           fails at every corner
compressed, split NMOS      0.92         5.95        1.33        16.12       152 / 176      all work
conditioned clock           0.92         1.31        1.33        18.37       164 / 225      fails at every corner
==========================  ===========  ==========  ==========  ==========  =============  ======================

The split form is the only single-phase form that passes every run and sample, so it is the slice.
In the schematic it draws more than the two-phase slice while it holds a 0, because G moves with CK.
The gain comes after extraction, where each phase of the two-phase slice carried about 2.3 fF of wiring a bit: one spine track with at most 1.0 fF a bit, and one phase for the driver to swing.
The conditioned-clock form moves no node while data is held, but its G falls only after D rises, so a D that rises while CK is high after a captured 0 reaches Q.
The figures came from ``tclsh study/latch_forms.tcl`` at commit 489d0a6.

Clock edges
-----------

The clock-edge bench ``benches/clock_edge.tcl`` runs on the extracted slice at every corner under ``signoff run signoff/uctile.toml``.
It finds the slowest CK edge (20 to 80 %) at which the slice keeps its value with D moving at the hold limit of the corner's Liberty and 20 ps after the rising edge, both data values, and with a slow falling edge while D moves in the high phase.
It searches from the fastest characterised CK edge up to four times the CK ``max_transition`` of the Liberty, and reports "at least the top" when every edge holds.
A binding ``[[spec]]`` row holds that edge at or above ``max_transition``, and the hold-limit case at ``max_transition`` runs again with 30 mismatch samples at typ.

In the schematic the slice kept its value at every slow falling edge from 0.25 ns to 10 ns (full ramp) at every corner, with D moved while CK was high.
A slow rising edge is what limits it.
G falls only as CK rises through the NAND's threshold, so D rising soon after a slow rising edge can still pull MB low and lose a captured 0.
The Liberty therefore gives CK a ``max_transition`` of 60 ps, below the edges of about 110 ps at typ and 80 ps at slow at which the schematic loses the value with D rising 20 ps after the edge.
On the extracted slice the slowest holding edge is 75 ps at typ, 61 ps at slow and 128 ps at fast, 1.24, 1.02 and 2.13 times the 60 ps limit, and at every corner it is set by D rising 20 ps after the edge over a captured 0.
So the margin at slow is 2 %, and a slower CK edge at slow must not be allowed.
Every one of the 30 mismatch samples at typ keeps its value at the hold limit with a 60 ps edge.
These figures came from ``signoff run signoff/uctile.toml``, run whole by ``.ci/run`` on a clean clone of commit 489d0a6 (``build/signoff/uctile/spec/values.csv``).

Timing
------

The slice's Liberty at typ, slow and fast is in ``lib/``, its figures at a glance are in ``doc/datasheets/uctile_dff.md``, and ``doc/characterisation.rst`` gives how they are measured.
Setup and hold are the data times at which CK to Q has grown by 10 % over its value with D long settled.
The hold of D rising is positive and grows with the CK edge, for the reason given above.
The Verilog model's specify block is written from the typical Liberty by ``char/specify.tcl``.

Layout
------

The slice is 15 sites (7.20 um) wide and one row (3.78 um) high.
Every transistor comes from the PDK's Magic generators, one device to a call, and neighbouring devices share a contacted strip.
The NMOS row holds the eleven NMOS devices in one diffusion path with one break (MN4, MN2, MN1, MN3, then MN5, MNC, MNS, MN8, MN6, MN7, MN9), so the slice has twelve device columns.
The PMOS devices stand over their partners where a gate net is shared, and MPG and MPC stand at the bottom of the PMOS band under an empty stretch of the PMOS row.
Each NMOS clock gate then reaches the PMOS clock gate above it with 0.77 um of poly, and one poly bar joins the two clock columns.

CK has one poly contact, under MNC, with Via1 and Via2 stacked straight up to the spine at y 0.84 um.
The upper spine track at y 2.94 um holds no Metal3 of the slice.
After extraction the wiring on CK is 1.14 fF, against the 1.0 fF that the design asks for, of which the spine over the slice is about 0.60 fF and the clock poly and its contact about 0.42 fF.
That figure stands on ``signoff/pending``.
Nothing of Metal2 or Metal3 comes within the 0.46 um rail halo, and nothing above Metal3 is drawn.
One ptap island lies under VSS and one ntap island under VDD.

The slices of a macro abut.
``uctile_dff_array`` places four of them as a macro does, two upright above the shared VSS rail and two mirrored below it, and it passes the PDK's DRC and LVS in ``signoff run signoff/devices.toml``.
``uctile_halo_test`` places a slice under the block's Metal1-to-TopMetal1 via stacks on both of its rails, and it is clean in the PDK's DRC.
