Unit-device formulas
====================

A unit device is two gate fingers of width *w* on either side of one contacted drain strip, with the outer source strips shared with the neighbouring units.
Every gate is a straight rectangle, because Gat.f of the SG13G2 layout rules allows no bent gate on Activ.
The papers that this layout follows split one wide output transistor into many small devices, octagonal cells in "Area-Efficient Layout Design for CMOS Output Transistors" (section III) and square-type devices in "Efficient Layout Style of CMOS Output Buffer to Improve Driving Capability of Low-Voltage Submicron CMOS ICs" (section "Square-Type Layout for CMOS Output Buffer").
Only the first paper gives formulas, and every equation number below is from it.

The formulas live in ``magic/formulas.tcl`` in the namespace ``uctile::formulas``.
They are pure Tcl, so you can call them from ``tclsh`` without Magic.
``uctile::unit_device`` returns the result of ``predict`` for the device it has just drawn.

==================== =========================== ==============================================
Procedure            Arguments                   Returns
==================== =========================== ==============================================
``finger_width``     W, units                    *w* (um)
``drain_area``       W, d, optional c            AD (um²)
``drain_perimeter``  W, w, d, optional c         PD (um)
``cell_size``        type, W, L, units, d, style dict of ``width_um`` and ``height_um``
``predict``          type, W, L, units, d, style dict of ``area_um2``, ``ad_um2`` and ``pd_um``
``junction_average`` C0, VBI, P, V               average junction capacitance from 0 to V
``drain_cap``        W, AD, PD, coefficients     dict of the three terms and ``total_ff`` (fF)
==================== =========================== ==============================================

The type is ``nmos`` or ``pmos`` and the style is ``finger`` or ``tiled``.
Lengths are in um.
Every number is read by ``uctile::number`` (``magic/number.tcl``), which takes only plain finite decimals, so ``Inf``, ``NaN``, ``1e400``, ``0x2`` and ``010`` are refused with the name of the argument.
A unit count below 1, an unknown type or style, and a finger count that is odd or not whole are refused too.
``uctile::unit_device`` adds the drawing limits on top of these.
The finger must be at least 0.30 um and no longer than the device band it is drawn in.
L must lie between 0.13 um and 10 um, the kit's least and largest L, and d between Cnt.f and ``largest_d`` of the template (2.0 um).
The finger, L and d must lie on the 10 nm grid to which the kit's Magic generator rounds them up, and the predicted cell may be no wider than ``widest_device_cell`` of the template (12.0 um), the widest slice.
The options are a list of names and values, of which only ``labels`` (a boolean) is known.

Symbols and SG13G2 values
-------------------------

The symbols are those of the paper's eq. (1) and (A.1).
This layout has no guard rings, so S1 and S2 are replaced by the allowances in the last two rows.

.. list-table::
   :header-rows: 1
   :widths: 8 30 24 38

   * - Symbol
     - Meaning in the paper
     - Value here (um)
     - Reason
   * - c
     - contact width
     - 0.16
     - Cnt.a, the only contact size
   * - d
     - drain contact to gate edge
     - 0.11 or more
     - Cnt.f, and an argument of every procedure
   * - S
     - source contact to gate edge
     - equal to d
     - The generator takes one contact-to-gate distance for both sides (``gate_to_diffcont`` = d + c/2, to the contact centre).
   * - S1
     - double guard-ring spacing
     - 0.07 + 0.11 at each end, along the rail
     - Cnt.c enclosure beyond the last contact, then the template's ``device_end_margin`` (half of Act.b), so devices abut
   * - S2
     - drain diffusion to the guard-ring diffusion
     - 0.48 from the rail centre, 0.37 on the far side
     - ``band_from_rail`` keeps pSD.j (0.30) from the ptap implant, and the generator's gate contacts reach 0.37 beyond Activ

Note that the paper's list of symbols measures S from the centre of the source contact, while eq. (A.1) and its section II measure it from the contact edge.
The edge reading is the one that makes L + d + S + c the pitch of one finger, and it is used here.

Finger width
------------

A unit holds two fingers, so a device of W in *n* units has N = 2\ *n* fingers of

.. math:: w = \frac{W}{2n}

In the finger style the same 2\ *n* fingers stand in one band, so *n* only sets the finger count.

Drain area
----------

Each drain strip is 2d + c wide and lies between two fingers.
Magic splits a shared strip between its two devices, and the sum over every device on the drain net is the area of eq. (A.2):

.. math:: AD = W \left(d + \frac{c}{2}\right)

The octagon of eq. (2) gives W(d + c/2)/2, half of this, because its drain is enclosed by gate on all eight sides.
With w = (16d + 8c)/(1 + √2) and W = *w*\ MN, eq. (2) reduces to that.

Drain perimeter
---------------

Magic gives each device the gate edge *w* plus the two ends of its half strip, 2(d + c/2).
Summed over N = W/w fingers this is eq. (A.3):

.. math:: PD = W + N\,(2d + c)

An odd N would leave a drain strip beside one finger only, with an Activ end that the formula does not count, so ``drain_perimeter`` refuses it.
In the octagon cell the drain perimeter is W, because every drain edge faces a gate.

Rectangular units against the octagon
-------------------------------------

With rectangular units the drain area equals that of the finger style for the same W and d.
The tiled style has more and narrower fingers for the same W, so its PD is larger by the strip ends of its extra fingers.
The octagon's smaller drain in the first paper came from a drain enclosed by gate, and Gat.f forbids the bent gate that this needs.
What the tiled style keeps from the papers is the taps between units, not a smaller drain.

Cell size
---------

``cell_size`` gives the bounding box of the cell that ``uctile::unit_device`` draws.
It rewrites eq. (A.1), whose length along the fingers is w + 2(S1 + S2) and whose length across them is (L + d + S + c)·N + 2S1.

Along the rail every finger adds L + 2d + c, since S = d.
N fingers need N + 1 contact strips, one more than eq. (A.1) counts, so the last strip c and the Activ enclosure of 0.07 um at each end are added.
For a band of *n* units the Activ length is

.. math:: l = 2n\,(L + 2d + c) + c + 2 \times 0.07

and the core is rounded up to whole 0.48 um sites with the end margin of 0.11 um at each side:

.. math:: \mathit{core} = 0.48 \left\lceil \frac{l + 2 \times 0.11}{0.48} \right\rceil

The tiled NMOS stands in two bands, one on each side of the VSS rail, with the larger half of the units above (five units give bands of 3 and 2).
The wider band sets *n*, and a crossing column of 0.48 um is added at each side for the gate and drain straps over the rail.
The tiled PMOS, the finger style and an NMOS of one unit stand in one band.

Across the rail the box is the finger *w* plus a rail side and a far side.

================= ================= ========================
Device            Width (um)        Height (um)
================= ================= ========================
NMOS, one band    core              0.22 + 0.48 + w + 0.37
NMOS, two bands   core + 2 × 0.48   2 (0.48 + w + 0.44)
PMOS              core + 2 × 0.24   0.39 + 0.48 + w + 0.37
================= ================= ========================

The 0.22 um is the half rail below the NMOS band.
The 0.44 um of the two-band NMOS is the Via1 pad of the crossing column beyond Activ, which reaches further than the gate contacts.
The PMOS box is set by NWell, 0.39 um above the VDD rail centre and 0.24 um beyond each side.

``predict`` returns the box area, width × height, with AD and PD from the formulas above.
For the four test cells it gives these values.

====================== ============================ ==== =========== ========== ======== =======
Cell                   Arguments                    w    Box (um)    Area (um²) AD (um²) PD (um)
====================== ============================ ==== =========== ========== ======== =======
``uctile_ndev_finger`` nmos 3.84 0.13 2 0.11 finger 0.96 2.88 × 2.03 5.8464     0.7296   5.36
``uctile_ndev_tiled``  nmos 3.84 0.13 4 0.11 tiled  0.48 3.84 × 2.80 10.752     0.7296   6.88
``uctile_pdev_finger`` pmos 8.0 0.13 4 0.11 finger  1.00 5.28 × 2.24 11.8272    1.52     11.04
``uctile_pdev_tiled``  pmos 8.0 0.13 8 0.11 tiled   0.50 9.60 × 1.74 16.704     1.52     14.08
====================== ============================ ==== =========== ========== ======== =======

``tclsh tests/formulas.test`` checks the two NMOS cases and the tiled PMOS against hand calculations written out in the test file, and tries each refusal just past its limit.
The study, ``tclsh study/unit_device.tcl``, sets the prediction beside Magic's extraction in the report "Unit device: prediction against extraction" (``reports/unit_device.md``).

Drain capacitance
-----------------

Eq. (3) gives the octagon's drain capacitance as C\ :sub:`J`·AD + C\ :sub:`JGATE`·W, and eq. (A.4) adds C\ :sub:`JSW`·(PD − W) for the strip ends of the finger style.
``drain_cap`` keeps this form with three terms, one per um of W, one per um² of AD and one per um of STI edge, PD − W:

.. math:: C_D = k_W\,W + k_A\,AD + k_P\,(PD - W)

Here AD and PD are the formulas above, so no Magic output enters the prediction.
The width term holds the gate overlap, the gate fringe and the gate-edge junction.
The kit's model card divides the gate fringe by ng, and Magic writes every finger as a device of ng 1, so the coefficient is taken from a device of one finger.
The kit's model takes the STI edge of a drain as PD less its gate edge, so PD − W is the sidewall of eq. (A.4).

The coefficients are the average capacitance over the drain ramp from 0 to VDD with the gate held off.
The bench ``benches/drain_cap.tcl`` measures them on single kit devices of the cell's finger width in the same ngspice run as the extracted cell, at each corner of ``signoff/devices.toml``.
``junction_average`` gives the same average for one junction from its zero-bias capacitance C0, built-in voltage VBI and grading P:

.. math:: \bar C = \frac{C_0\,V_{BI}}{(1 - P)\,V}\left[\left(1 + \frac{V}{V_{BI}}\right)^{1-P} - 1\right]

With the card's bottom junction of the NMOS (0.97636 fF/um², 0.70829 V, 0.31309) it gives 0.818 fF/um² at 1.2 V, and with its STI-edge junction (0.025279 fF/um, 0.79368 V, 0.27362) 0.0219 fF/um.
``tests/drain_cap.test`` holds the simulated k\ :sub:`A` and k\ :sub:`P` to these within 3 %.

Because the width coefficient needs the kit's device model, ``uctile::unit_device`` returns no drain capacitance when it draws, and you get it from the bench.
The bench removes every wiring capacitor on the drain net before it measures, so wiring is left out of both sides.
AD, PD and the drain capacitance are each judged on their own against the 10 % limit of the statement of work: AD and PD by the study, the drain capacitance by a ``[[spec]]`` row of ``signoff/devices.toml`` at every corner.

Papers' example
---------------

``tclsh study/paper_example.tcl`` writes the report "Papers' example, W/L = 800/0.8 um at d = 5 um" to ``reports/paper_example.md``, which recomputes the 800/0.8 um example of section III-C with eq. (1) and (A.1) beside the published 8676 and 10842 um², as a comparison with no pass mark.
