Design review
=============

A design review of the plan for the register macros came before any layout was drawn.
The review was given only the statement of work and the plan.
Concrete cases were worked through the plan with the PDK's rule values, model card and Liberty, and only faults that a failing case shows were kept.
Each fault was fixed in the plan, and no requirement was eased.

Each row gives the failing case, its severity, the fix, and what covers the fix in the build today.
Three kinds of check are named.
``signoff run signoff/devices.toml`` runs DRC, LVS and extraction on the test cells (``uctile_ndev_finger``, ``uctile_ndev_tiled``, ``uctile_pdev_finger``, ``uctile_pdev_tiled``, ``uctile_halo_test`` and ``uctile_dff_array``), and ``signoff run signoff/uctile.toml`` signs off the slices.
``make test`` runs the tcltest suites in ``tests/``.
The unit-device study, ``tclsh study/unit_device.tcl``, writes ``reports/unit_device.md`` with the predicted area, AD and PD of each test device beside Magic's extraction.
Where the covering part is not built yet, the row gives the key of its entry in ``signoff/pending``, so you can follow it there.
If you change the architecture, review the change in the same way and add its cases here as a new table.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In one 3.78 um row the NMOS Activ is confined to about 1.07 um (y 0.36 to 1.43), but two unit rows with a ptap island between them need at least 1.32 um.
       The tiled device could then hold only one unit row and would be the finger device under another name.
     - high
     - A macro is two rows mirrored about a shared VSS rail.
       The clock driver is a double-height slice whose NMOS units stand in a band on each side of the middle rail, with ptap islands under the rail between the unit columns.
       The finger style keeps its taps outside the device, in a strip under the rail beside it.
       Each band edge is placed 0.48 um from the rail centre because an nFET gate must keep pSD.j (0.30 um) from the ptap implant, which ends 0.18 um from the rail centre.
       A tap island is 0.64 um wide and holds two contacts.
       Islands of 0.42 um with one contact failed pSD.k (0.25 um\ :sup:`2`) in the PDK's KLayout DRC, run through signoff, and at 0.64 um the islands' pSD is written as one strip under the rail.
     - DRC and LVS of ``uctile_ndev_tiled`` and ``uctile_pdev_tiled`` pass in ``signoff run signoff/devices.toml``.
       The study compares the predicted area of each test device with the one Magic draws.
       The driver slices of both styles are not built yet (``plan:cell:uctile_ckdrv_finger_x1``, ``plan:cell:uctile_ckdrv_finger_x2``, ``plan:cell:uctile_ckdrv_tiled_x1``, ``plan:cell:uctile_ckdrv_tiled_x2``).
   * - DR2
     - At d = 0.11 um a 1.48 um device has about 0.30 fF of junction but 0.6 to 1.0 fF of gate overlap and fringe.
       A junction-only formula then predicts a third to a quarter of the measured drain capacitance.
     - high
     - The prediction is a sum of three named device terms, each averaged over the drain ramp from 0 to VDD and printed: per um of W (gate overlap, fringe and gate-edge junction), per um\ :sup:`2` of AD and per um of STI edge (PD less W).
       The coefficients are measured on single kit devices of one finger in the same run, and the bottom and STI-edge coefficients are held to the model card's junction values by a hand calculation.
       Wiring is left out of both sides (SR4).
     - The AD and PD formulas are held to a hand calculation in ``tests/formulas.test``, and the study compares them with Magic's extraction.
       The bench ``benches/drain_cap.tcl`` holds the device drain capacitance of the four test devices to the formula within 10 % at typ, slow and fast (``[[spec]]`` rows of ``signoff/devices.toml``), and ``tests/drain_cap.test`` tests the bench.
       The same rows for the driver slices come with them (``plan:bench:drain_cap``).
   * - DR3
     - When AS is 0, the sg13_lv model wrapper of the PDK recomputes AS, AD, PS and PD with AD = w x 0.34 um, which is 1.8 times the tiled drain area per um of width.
       An extraction that writes a zero is then simulated with the wrong drain.
     - high
     - A test fails if any extracted device has AS or AD of zero.
     - ``tests/extracted.test`` fails if any extracted device of the test cells, the bit slice or its test array has AS or AD of zero.
       The netlist reader it relies on is tested in ``tests/extraction.test``, where a missing file and a garbled line must fail.
   * - DR4
     - A plain CK to CKN to CKP chain lets CKP lag by one fully loaded stage.
       For the x2 driver with 8 bits this is about 100 ps at typ and 160 ps at slow, 2.5 times the 40 to 65 ps of the kit flip-flop.
       Both transmission gates are then open together, and in a scan chain at fast the new Q of bit i reaches the still-open master of bit i+1.
     - high
     - The phase paths of the driver are matched, with a skew bound in the template set from the race margin of the flip-flop at each corner.
       Benches on the extracted reg4 and reg8 at three corners complement D right after capture, also with the CKP load doubled.
       A scan bench shifts a pattern one place per clock.
     - The bit slice's part is built: its race bench sets the skew bound ``race_skew_bound_ps`` (60 ps) of ``magic/template.tcl``, and binding ``[[spec]]`` rows of ``signoff/uctile.toml`` hold its race margin to twice the bound at every corner.
       The driver and macro benches are not built yet (``plan:bench:phase_overlap_reg4``, ``plan:bench:phase_overlap_reg8``, ``plan:bench:phase_overlap_reg8r``, ``plan:bench:scan_shift``).
   * - DR5
     - Tables of the kit size (7 x 7, and 4 x 4 with eight bisection steps) need about 43,000 runs over three corners.
       That is about 590 minutes on 2 cores, against the specification's CI limit of 60 minutes.
     - high
     - Delay and slew tables are 5 x 5 and constraint tables 3 x 3, and a setup or hold search is a bracketed bisection of at most six steps.
       One ngspice process runs a whole table, and a macro is characterised in one deck.
       CI is planned at 45 minutes on 2 cores and is measured with ``taskset -c 0,1``.
     - Not built yet (``plan:view:liberty_typ_1p20V_25C``, ``plan:view:liberty_slow_1p08V_125C``, ``plan:view:liberty_fast_1p32V_m40C``).
       The README records the CI time on 8 and on 2 cores, 18 s and 25 s with the five test cells.
   * - DR6
     - Kind cells treats every cell as a row cell by default, and row cells need a routed block that places each of them.
       The block holds only the macro, so the routed check could never pass.
     - high
     - Every slice is listed with ``row = false``, and each macro is listed as the abutment array of its slices.
     - ``uctile_dff`` is listed with ``row = false`` in ``signoff/uctile.toml``, so the routed check has nothing to judge.
       The macros are not built yet (``plan:config:uctile``).
   * - DR7
     - Magic wrote its LEF straight into ``lef/`` and CI rebuilt it there, so a stale committed LEF was overwritten before anything compared it.
     - medium
     - The build writes to ``build/lef`` and ``build/lib``, and ``make views`` copies the results.
       The configurations read the committed files, and ``[[rebuilt]]`` compares the two.
     - ``make abstracts`` writes ``build/lef`` and ``make views`` copies it to ``lef/``; CI runs only ``make abstracts``, and the ``[[rebuilt]]`` entry of ``signoff/uctile.toml`` compares ``lef/`` with ``build/lef``.
       Liberty joins it with the characteriser (``plan:view:rebuilt``).
   * - DR8
     - A D pin starting at y 0.30 lies 0.08 um from a via-stack pad on the VSS rail, where Mn.b asks for 0.21 um.
       A spine track at y 0.42 lies 0.10 um from a 2.2 um wide pad, where Mn.e asks for 0.24 um.
     - medium
     - No Metal2 or Metal3 of a slice comes within 0.46 um of a rail centre, and the spine tracks lie within y 0.84 to 2.94.
       The LEF gives the halo as OBS.
     - DRC of ``uctile_halo_test`` passes in ``signoff run signoff/devices.toml``.
       The cell holds a finger NMOS at the narrowest finger (0.30 um), whose Metal2 drain bus then lies nearest the rail.
       Its VSS rail carries the Metal1-to-TopMetal1 via stack of the 2.2 um TopMetal1 stripe of the PDK's OpenROAD platform, and Metal2 and Metal3 lines have their edges 0.46 um from the rail centre.
       The cell also holds a bit slice with such a via stack on each of its rails, one site along the same VSS rail, and passes DRC and LVS.
       ``lef/uctile_dff.lef`` gives the halo as OBS on Metal2 and Metal3, and signoff's lef check holds it to the layout.
       Block DRC is not built yet (``plan:block``).
   * - DR9
     - Kind analog needs typ and two extremes, but the comparison had two corners.
       The reference row has no LEF to give its area, so signoff refuses the configuration.
     - medium
     - The comparison runs at typ, slow and fast, and both sides take their area from the ``CELL.area_um2`` figure of signoff.
     - Not built yet (``plan:config:compare``).
       ``signoff/devices.toml`` already runs the same corners: typ, slow (ss, 1.08 V, 125 C, wcs) and fast (ff, 1.32 V, -40 C, bcs).
   * - DR10
     - The 45 fJ per bit of the reference is 5.3 times C V\ :sup:`2` of its CK net alone, because the inner clock nets of the kit flip-flop toggle too.
       A cross-check window on the CK net alone rejects a correct reference.
     - medium
     - C sums every net that toggles with CK, inside the kit cells too, and energy over C V\ :sup:`2` must lie between 0.95 and 1.85.
       Tests plant a doubled and a halved energy on both sides.
     - Not built yet (``plan:compare:cv2_check``).
   * - DR11
     - W = 1 um in three units gives 0.33 um fingers, at the edge of the 0.30 um contact width of the generator.
       Narrower fingers get dogbone contacts, and Magic's AD comes out 1.8 times the formula.
     - medium
     - ``uctile::unit_device`` refuses a finger narrower than 0.30 um or off the 5 nm grid, d below Cnt.f (0.11 um), a unit count below 1, and an unknown type or style, and then draws nothing.
       It also refuses a finger, L or d off the 10 nm grid, because the kit's Magic generator rounds these up to 10 nm and drew a 0.305 um finger 0.31 um wide.
       The drain Via1 of each unit has a Metal1 pad 0.30 um wide, so that 0.30 um fingers fit, and the Metal2 drain bus of a single unit is lengthened to meet M2.d.
       A finger longer than the template's band for its type (0.96 um NMOS, 1.24 um PMOS) is refused too, because no slice can hold it and a very large W otherwise crashed Magic.
     - ``tests/unit_device.test`` tries each refusal just past its limit and checks that nothing is drawn, and it accepts the value at each limit with no Magic DRC error and the bounding box that ``cell_size`` predicts.
       It also asks for W = 1e9 um, which must be refused rather than reach Magic.
       DRC and LVS of ``uctile_halo_test``, whose fingers are 0.30 um, pass in ``signoff run signoff/devices.toml``.

Second review
-------------

The revised plan was read again, and four more cases were found by reading alone.
Only SR4 has been simulated since, on the four test devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The template left no metal to join the two rows across the shared VSS rail.
       Metal1 is the rail itself, Metal2 and Metal3 keep 0.46 um from a rail centre, and Metal4 and above are left free.
       The clock phases, reset, scan enable and the two VDD rails could not cross, and a Metal2 strap that broke the halo could be shorted by a via stack of the block.
     - high
     - The template reserves crossing columns, each one 0.48 um site wide (``crossing_width`` 0.48 and ``crossing_strap`` 0.26).
       These columns are the only places where Metal2 may cross a rail.
       The LEF marks them as OBS, and the block keeps its via stacks out of them.
     - Fixed in the template and used by ``uctile_ndev_tiled``, whose Metal2 gate and drain straps cross the middle VSS rail in its two crossing columns.
       DRC and LVS of this cell pass in ``signoff run signoff/devices.toml``.
       The LEF OBS comes with the driver slices (``plan:view:crossing_obs``), and the keep-out of the block is not built yet (``plan:block``).
   * - SR2
     - ``uctile_reg8r`` had no clock-race bench, although its reset flip-flop has other latch delays and fills a spine track.
     - high
     - The race bench runs on every extracted macro, ``uctile_reg8r`` included with reset inactive.
       It has its own skew bound, set from the race margin of the reset flip-flop.
     - Not built yet (``plan:bench:phase_overlap_reg8r``).
   * - SR3
     - The race bench set no CK transition time, but the Liberty tables permit slow CK edges, which add skew between the two phase paths.
       A 1 ns ramp with 50 mV between the thresholds of the first gates adds about 42 ps.
     - high
     - The race bench runs at the smallest and the largest CK transition of the Liberty tables, with both data values, at every corner.
       ``max_transition`` on CK is set to the largest transition that the benches pass.
     - Not built yet (``plan:bench:phase_overlap_reg4``, ``plan:bench:phase_overlap_reg8``, ``plan:view:max_transition_ck``).
   * - SR4
     - The drain-capacitance prediction included Magic's wiring capacitance, which the measurement also contains.
       A wrong device formula could hide inside the shared term, and the prediction could not run without Magic.
     - medium
     - Wiring is left out of both sides, and the bench removes the extracted wiring capacitors on the drain net before it measures the charge.
       The device terms are predicted from formulas that run without Magic.
       AD, PD and drain capacitance are each judged separately against the specification's 10 % limit.
     - Fixed for the test devices.
       The study compares AD and PD with Magic's extraction, and the ``[[spec]]`` rows ``*_cdrain`` of ``signoff/devices.toml`` hold the device drain capacitance, with the drain wiring removed, within 10 % of the formula at every corner.
       At typ the removed wiring is 0.84 to 2.49 fF against 2.48 to 3.97 fF of device capacitance, so a shared wiring term would have hidden a large formula error.
       The driver slices get the same rows when they are built (``plan:bench:drain_cap``).

Review of the bit slice, characteriser and driver steps
--------------------------------------------------------

Before the bit slice, the characteriser and the clock drivers were built, the three steps were read together with the landed unit-device step.
Small schematic benches of a flip-flop and a draft configuration were run, and three faults between the steps were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The charge that CKP draws on an edge depends on whether the slave node swings (1.05 fF with Q rising, 1.58 fF quiet and 1.86 fF with Q falling, typ, schematic).
       signoff's arcs check accepts a pin capacitance from the least charge over 1.35 to 1.35 times the largest, so a halved 1.58 fF (0.79 fF) still passes against 0.78 fF.
     - high
     - The characteriser prints CKP's charge for each kind of edge beside the value it writes.
       If the planted copy still passes, the miss stays on ``signoff/pending`` with those charges, and the fault is planted again on the driver's CK pin, whose charge does not depend on data.
       In the extracted slice the spine wiring carries about 2 fF of the pin's charge whatever the data, so the spread is small (2.63 fF with Q rising, 2.96 fF with Q falling and 2.87 fF quiet at typ), and the halved value (1.43 fF) falls outside arcs' range.
     - The ``[[fault]]`` ck_cap_halved of ``signoff/uctile.toml``, which must fail ``arcs:uctile_dff/typ_1p20V_25C/capacitance/CKP`` (``doc/characterisation.rst``).
   * - DR13
     - The race bench's bisection had no closing bracket in some cases: at fast with 30 ps edges, Q held at every skew from -1500 to +1500 ps, and at slow some cases failed only at 400 to 800 ps, where eight steps give 2 to 4 ps.
     - medium
     - Each case has a stated range, from zero skew to half the period less one full edge.
       A case that holds over its range is reported as at least the range end, and a case that fails at zero skew fails the bench.
       The search steps up through the range at 16 points before it bisects to 1 ps, because a late rising-edge case was found to hold again near the end of its range, which a bracket from zero to the range end would have taken for a pass.
       The case of least margin is confirmed by plain transients at its margin less 2 ps (Q holds) and plus 2 ps (Q flips).
     - The ``[[spec]]`` rows ``race_margin``, ``race_failing_cases``, ``race_confirm_hold`` and ``race_confirm_flip`` of ``signoff/uctile.toml`` at every corner.
       ``tests/race.test`` covers the search with a case just past each limit, a probe that fails at zero, a garbled probe and a probe that holds again past its first failure.
   * - DR14
     - ``tests/faults/unit_gate_open.patch`` cuts a gate bar only where a band holds more than one unit, so it acts only on tiled NMOS of three or more units.
       An x1 driver sized for energy (two units of 0.30 um fingers) would build unchanged, and raising its unit count to suit the patch would weaken the design.
     - high
     - The patch is rewritten to open one unit's gate in any tiled device of two or more units, and no driver is sized to suit it.
       It now leaves out the Via1 that joins the upper band's gate bar to the Metal2 gate strap of the crossing column, so one unit floats in a two-unit device.
     - The ``[[fault]]`` unit_gate_open of ``signoff/devices.toml`` (``uctile_ndev_tiled``, four units) and of ``signoff/uctile.toml`` (``uctile_ckdrv_tiled_x1``, two units), each failing LVS on device count.

Bad-input repair
----------------

Input that no test used was tried before the refusals were written.
It crashed Magic (an L or d of 1e7), overflowed to Inf (``1e400`` read as a number and written into a Verilog model), was read as another number (``010`` as 8) or deleted build output before it was checked.
Every number is now read by ``uctile::number`` in ``magic/number.tcl``, and every argument and environment value is checked before a file is deleted, written or created.
A review of that repair found that two of its refusals would break a correct build.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR33
     - ``char/specify.tcl`` creates ``build/verilog`` on a clean clone, so refusing an output folder that does not exist fails ``make abstracts``.
       Holds of -0.250 ns are correct, so refusing every negative table entry rejects a correct Liberty.
     - medium
     - The Makefile creates each output folder before the rule that writes into it.
       Negative entries are refused in delay and transition tables (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) only.
     - ``tests/specify.test``, which refuses a negative delay and a missing output folder and accepts a negative hold, and a clean-clone run of ``.ci/run``.

Characterisation repair
-----------------------

A second simulation of the extracted bit slice, with its own decks, reproduced the race bench's margins and then found four faults in what the characteriser wrote.
Three apply to every slice that the characteriser will see, so they were repaired before the next slice.
The fourth is a fault of the two-phase slice itself and stays open until the single-phase slice replaces it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - The slice's hold was characterised with CKN the exact complement of CKP, so the skew bound holds only for data well after the edge.
       The race bench moved D 20 ps after the capture edge only.
       With D at the hold limit of that Liberty (-170, -280 and -110 ps at typ, slow and fast) and CKN late on CKP's rising edge, the second simulation lost the value at 19, 28 and 16 ps of skew, under the 60 ps bound.
     - high
     - The race bench runs D turning at the Liberty hold limit of its corner and at 0 ps beside the 20 ps edge, as three copies of the slice in the same transients.
       A binding row holds the least margin over the two new edges to twice the bound (120 ps).
       With the push-out hold of DR16 the margin is 66, 108 and 47 ps at typ, slow and fast, so the row fails and stands on ``signoff/pending`` as a listed miss.
       The bound is to be made true by design with the single-phase bit slice, which has no skew contract.
     - The ``[[spec]]`` row ``race_margin_data_edges`` of ``signoff/uctile.toml`` at every corner (pending as ``uctile:spec:race_margin_data_edges``).
       ``tests/race.test`` covers the joint search of the three copies and the interpolation of the hold table.
   * - DR16
     - Setup was the point at which the stored value is lost.
       At 0.32 ns of setup at typ, CKP to Q was 351 ps against the table's 110 to 170 ps, so timing analysis under-counted a path arriving at the limit.
     - medium
     - Setup and hold are 10 % push-out points: the data time at which CKP to Q has grown by 10 % over its value with D long settled (``doc/characterisation.rst``).
       At typ, the largest setup rose from 0.40 to 0.47 ns (D rising) and from 0.35 to 0.36 ns (D falling), and the largest hold rose from -0.25 to -0.15 ns and from -0.17 to -0.09 ns.
     - ``tests/char.test`` runs the search on a fake cell whose CKP to Q is known, and simulates the written setup and hold of the slice at typ again, each passing and failing one search step to the failing side.
       The ``arcs`` check of ``signoff run signoff/uctile.toml`` simulates one setup and hold of each corner.
   * - DR17
     - The Liberty had no energy for a change on D.
       D toggling at typ drew 21.8 fJ a cycle and the Liberty accounted for 10.3 fJ, because D moved 1.2 ns before the capture, outside every measured window.
     - medium
     - Pin D carries ``internal_power`` with the master open (``when : "!CKP"``) and shut (``when : "CKP"``), measured over windows that hold no clock edge.
       At typ the rise plus fall energy is 20.7 fJ with the master open and 5.4 fJ with it shut.
     - ``tests/char.test`` compares the open-master energy with V\ :sub:`DD`\ :sup:`2` times the extracted capacitance of the nets that swing (ratio 0.93 at typ).
       The ``arcs`` energy item of D simulates one of the two groups at each corner.
   * - DR26
     - The power templates named ``input_net_transition``.
       On a trial block OpenSTA reported STA-0226 (unsupported table axes) and OpenROAD stopped in ``sta::InternalPowerModel::findAxisValues``.
     - medium
     - Power tables take ``input_transition_time``, and the Liberty writer refuses any other transition variable on them.
       The ``when`` conditions name CKP alone, because OpenSTA weighs CKP and CKN as independent signals and gave ``!CKP & CKN`` a quarter of the time instead of a half.
     - ``tests/power.test`` runs ``report_power`` in OpenSTA and in OpenROAD on a 4-bit register of the slices with each of the three libraries and fails on any warning.
       It also checks that four bits of D toggling raise the internal power by the amount that the D tables give.
   * - DR31
     - A missing CKP to Q is what the failing end of every push-out search looks like, because at 0 ps of setup Q never switches.
       Treating it as an error would stop every search on its first bracket end.
     - low
     - A run in which Q never reaches the stored rail counts as failing, and CKP to Q is measured only once Q has.
       Only a reference run in which Q does not switch stops the search with an error.
     - ``tests/char.test``, with a point where Q never switches and a reference in which it never does.
   * - DR35
     - Energy windows closed unsettled and took leakage from their tails: slow Q rise energy at 30 fF was negative.
     - high
     - Windows start and end settled, checked by the characteriser; leakage comes from operating points.
     - ``tests/char.test`` (char-16, char-17).
   * - DR36
     - The low-pulse search read Q 1.8 ns after the pulse started, so the slow width at CK 60 ps, 420 ps, missed the 0.9 ns rule.
     - medium
     - Q is read 0.9 ns after the capturing edge.
     - ``tests/char.test`` (char-5.7d, char-18.1).

The figures in this table are from ``.ci/run`` on a clean clone of commit 3e37556 (``build/signoff/uctile/spec/values.csv`` and the Liberty files in ``lib/``).

Single-phase bit slice
----------------------

The two-phase slice could not reach the energy goal, and its hold held only at zero skew between the phases (DR15).
The architecture was changed to a single-phase slice.
The table gives the design review's rows on that change (DR27 to DR29) with their fixes as built, and one row found while the forms were studied (DR34).
DR15 closed with the two-phase slice, its drivers and the race and skew benches, which left the library together.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - The two-phase slice cannot reach the energy goal.
       After extraction each phase carried about 2.9 fF a bit, of which 0.6 fF were clocked gates, and eight slices on the x2 driver drew 13.6 fJ per bit with data held at typ, 0.31 of the kit reference.
     - high
     - A static single-phase slice on one Metal3 spine track, chosen by a schematic study of four forms (``reports/latch_forms.md``).
       The chosen form clocks four 0.15 um devices (0.92 fF of CK pin capacitance at typ in the study).
       Its gated clock G moves with CK while the slice holds a 0, so with D held low it draws 5.95 fJ a cycle against 1.33 fJ held high and 2.21 fJ for the two-phase schematic.
       The gain over the two-phase slice comes from the single spine track and the single phase of the driver, so the clock wiring after extraction is held to at most 1.0 fF a bit.
     - The ``[[spec]]`` row ``ck_wiring`` of ``signoff/uctile.toml``.
       The comparison with the kit reference is not built yet (``plan:config:compare``).
   * - DR28
     - The published single-phase form is not robust at minimum clock devices.
       Its master and slave share one clock NMOS, which ties the slave node to the master node whenever the master takes a 1.
     - high
     - The master's and the slave's clock NMOS are split, so no write fights a keeper.
       A form is chosen only if it works at typ, slow, fast, fs and sf with 20 ps and 150 ps clock edges and in each of 30 mismatch samples at every corner.
       In the study the shared form, derived here by the merging method of the paper, fails at every corner, and the split form passes every run and sample.
     - ``tclsh study/latch_forms.tcl`` and ``tests/latch_forms.test``.
       The ``[[spec]]`` row ``clock_edge_mismatch`` holds the extracted slice at the hold limit to 30 samples at typ.
   * - DR29
     - The clock-edge bench can never find a failing edge if the slice holds at every edge, so an open-ended row can never fail.
     - medium
     - The bench searches from the fastest characterised CK edge up to four times the CK ``max_transition`` of the Liberty and reports "at least the top" when every edge holds.
       It adds a slow falling edge with D moving in the high phase, and the hold-limit case at ``max_transition`` runs with mismatch.
       The derived form does not hold at every edge: with D rising 20 ps after a slow rising edge, G falls too late to shut the master, so the Liberty limits CK to 60 ps.
     - The ``[[spec]]`` rows ``clock_edge_ratio``, ``clock_edge_fastest`` and ``clock_edge_mismatch``, and ``tests/clock_edge.test``.
   * - DR34
     - A form whose gated clock is conditioned on the data, G = !(CK & MB & (D | Q)), moves no node with CK while data is held, but G falls only after D rises.
       A D that rises while CK is high after a captured 0 passes to Q.
     - high
     - Not chosen.
       The study's function run moves D halfway through every high phase, which this form fails, and the characteriser counts Q switching before the edge as a failed probe.
     - ``tclsh study/latch_forms.tcl`` (the conditioned-clock rows) and ``tests/char.test``.

The figures in this table are from ``tclsh study/latch_forms.tcl`` at commit 489d0a6.
