Clock driver slices
===================

A clock driver slice stands at the centre of a macro and makes both spine phases from the macro's clock CK.
CKP follows CK through two inverters, and CKN is CK inverted once.
The slice is double height: its upper row stands above the shared VSS rail and its lower row is mirrored below it, as the macro's two rows of bit slices are, and it drives the CKP and CKN spine tracks of both rows at both of its sides.
Four drivers are drawn, at two drives and in two styles of last stage.

==========================  ======  =============================================
Cell                        Bits    Last stages
==========================  ======  =============================================
``uctile_ckdrv_finger_x1``  4       long fingers (finger style)
``uctile_ckdrv_finger_x2``  8       long fingers (finger style)
``uctile_ckdrv_tiled_x1``   4       unit devices with ptap islands (tiled style)
``uctile_ckdrv_tiled_x2``   8       unit devices with ptap islands (tiled style)
==========================  ======  =============================================

Ports
-----

=====  =========  ================================================================
Port   Direction  Use
=====  =========  ================================================================
CK     input      macro clock, Metal3 on the upper row's local track (y 5.52 um)
CKP    output     spine phase equal to CK, Metal3 tracks at y 0.84 and 6.72 um
CKN    output     spine phase opposite to CK, Metal3 tracks at y 2.94 and 4.62 um
VDD    supply     Metal1 rails at y 0 and 7.56 um, joined inside the slice
VSS    supply     Metal1 rail at y 3.78 um
=====  =========  ================================================================

Circuit
-------

A plain chain from CK to CKN to CKP would make CKP lag CKN by one fully loaded stage.
Here CKN's last stage takes CK directly and is half the size of CKP's, so it is slower by about the delay of the first inverter that feeds CKP's last stage, and the two phases cross within ``race_skew_bound_ps`` of ``magic/template.tcl`` (60 ps).
The sizes are template numbers (``driver_first``, ``driver_ckp``, ``driver_ckn``, ``driver_units``), all at L 0.13 um with a drain contact distance of 0.11 um.

============================  ===============  ===============
Stage                         x1 NMOS / PMOS   x2 NMOS / PMOS
============================  ===============  ===============
first inverter (CK to CKB)    0.6 / 0.9 um     1.2 / 1.8 um
last stage of CKP             1.2 / 1.8 um     2.4 / 3.6 um
last stage of CKN             0.6 / 0.9 um     1.2 / 1.8 um
============================  ===============  ===============

Each device is drawn by ``uctile::unit_device`` as a cell of its own (``uctile_ckdrv_STYLE_DRIVE_n`` and ``_p`` for CKP's last stage, ``_ckn_n`` and ``_ckn_p`` for CKN's, ``uctile_ckdrv_DRIVE_first_n`` and ``_p`` for the first inverter).
In finger style a last stage has one or two units of long fingers in one band.
In tiled style its NMOS has units of 0.30 um fingers on both sides of the middle VSS rail, with ptap islands between them, and its PMOS has units of 0.45 um fingers in one band.
CKN's x1 stage is too small for two units of at least 0.30 um fingers, so in tiled style it is a single unit.

Layout
------

From the left, the slice holds a crossing column that joins the two VDD rails on Metal2, a crossing column that carries CK to both rows, the first inverter in the upper row, a crossing column for its output CKB, CKP's last stage with a crossing column for CKP, and CKN's last stage with a crossing column for CKN.
Each phase's column joins the drains of its last stage to its Metal3 tracks in both rows, and the tracks run over the whole slice, so the bit slices on both sides abut onto them.
Inputs reach the gates on a local Metal3 track in the middle of each row.
Metal2 crosses a rail only in the crossing columns, which the LEF marks as Metal2 obstruction over the whole height, besides the rail halo on Metal2 and Metal3.

Skew and spine edges
--------------------

The skew bench ``benches/skew.tcl`` runs under ``signoff run signoff/uctile.toml`` at every corner.
It simulates the extracted driver with the extracted bit slices of its macro on the spine, with one slice's Metal3 track resistance between neighbouring slices, at CK transitions of 0.01 ns and 0.3 ns (the ends of the Liberty index) and on both CK edges.
Binding rows hold the skew between CKN and CKP at the nearest and the farthest bit within 60 ps and the slowest spine edge within 150 ps, the slowest edge that the race bench passes.

Every driver met the rows at every corner, with the least room at slow and at the 0.3 ns CK transition.

==========================  =================  ============================
Driver                      skew at slow (ps)  slowest spine edge (ps)
==========================  =================  ============================
``uctile_ckdrv_finger_x1``  38.9               145.3
``uctile_ckdrv_finger_x2``  35.0               142.4
``uctile_ckdrv_tiled_x1``   52.4               145.6
``uctile_ckdrv_tiled_x2``   42.8               141.8
==========================  =================  ============================

These figures are from ``signoff run signoff/uctile.toml`` under ``.ci/run`` on a clean clone of commit 7d7caa4.
The spine edge is set by CKN at the slowest CK transition, because CKN's last stage takes CK directly.
``reports/driver_styles.md`` compares the two styles on area, drain capacitance and energy.
