Characterisation
================

The Liberty files in ``lib/`` come from the project's own ngspice runs on the netlist that ``signoff extract`` writes for the bit slice ``uctile_dff`` (``build/extracted/uctile_dff.spice``), with the PDK's models and start-up file at the three corners of ``signoff/uctile.toml``.
``char/char.tcl`` writes one library per corner to ``build/lib/uctile_CORNER.lib``, and ``make views`` copies them to ``lib/``.

=================  =======  ======  =============  ==========
Corner             Process  VDD     Temperature    RC models
=================  =======  ======  =============  ==========
typ_1p20V_25C      tt       1.20 V  25 C           typical
slow_1p08V_125C    ss       1.08 V  125 C          wcs
fast_1p32V_m40C    ff       1.32 V  -40 C          bcs
=================  =======  ======  =============  ==========

Running it
----------

You characterise the slice at every corner with::

    make lib                 # or: tclsh char/char.tcl [--corner NAME ...] [--jobs N]

``make lib`` first draws and extracts what it needs.
Each table is one ngspice process that loops over its points in its control block, on one thread and in its own run folder, ``build/char/CORNER/CELL/TABLE``.
The processes run in parallel, as many as ``nproc`` gives.
Nothing is random, so two runs on the same machine give the same files.
``make abstracts`` also writes ``build/verilog/CELL.v``, the Verilog model with a specify block that ``char/specify.tcl`` takes from the typical library, and ``make views`` copies it to ``verilog/``.
``signoff run signoff/uctile.toml`` compares ``lib/`` and ``verilog/`` with the fresh files (``[[rebuilt]]``) and simulates each kind of table again at one grid point (``liberty``, ``arcs``), energies only as each pin's rise plus fall within a factor of 1.35.

Conventions
-----------

Inputs are straight ramps.
A transition is the 20 to 80 % time, and delays are taken at 50 %.
The slice has one clock pin, CK, and Q takes D at its rising edge.
Times are in ns, capacitances in pF, internal energies in pJ and leakage in pW.

The decks take the clock from the ports of the cell, so the same decks serve the two-phase forms of the schematic study.
A cell with the ports CKP and CKN is driven with CKN the exact complement of CKP on the same ramp, and its delays are taken from CKP.

=========================  ==========================================  =====================================
Table                      Index                                       Points
=========================  ==========================================  =====================================
CK to Q delay, slew        CK transition x Q load                      0.01 to 0.15 ns x 0.5 to 30 fF (5 x 5)
Q internal energy          CK transition x Q load                      as the delay
CK internal energy         CK transition                               5
D internal energy          D transition, master open and shut          0.01 to 0.3 ns (3)
setup, hold of D           CK transition x D transition                0.01 to 0.15 ns x 0.01 to 0.3 ns (3 x 3)
pulse width of CK          CK transition                               3
=========================  ==========================================  =====================================

Delay and constraint tables are indexed over ``input_net_transition`` or the pin transitions, and power tables over ``input_transition_time``, the only transition variable that OpenSTA accepts on a power table.
The CK index ends at 0.15 ns, beyond the CK ``max_transition`` of 0.06 ns that the clock-edge bench sets.
Whether the slice keeps its value on slower CK edges is checked by the clock-edge bench, not by the characteriser.
The load index ends at 30 fF, a routed macro pin with a PDK cell behind it.

Setup, hold and pulse width
---------------------------

Setup and hold are push-out points.
The value written is the data time at which CK to Q has grown by 10 % over its value with D long settled, at the same CK transition, D transition and Q load (4 fF).
CK to Q is taken from the 50 % point of CK to the 50 % point of Q.
For setup, D moves to the new value the given time before the rising edge of CK, and the reference run moves it at 0.7 ns, while the master is shut.
For hold, D moves away the given time after the edge, Q must take the old value, and in the reference run D stays until the run ends.
A run counts as passing when Q still holds the old value 0.2 ns before the edge, ends within 10 % of the rail that a correct capture gives, and CK to Q is at most 1.1 times the reference.
A run in which Q never reaches that rail counts as failing, because the failing end of every bracket looks like that.
If Q does not switch at the edge in the reference run, for example because D reached Q while the master should have been shut, the search stops with an error.

Each point is a bracketed bisection of six steps.
Both ends of the bracket are simulated first, and a bracket whose ends agree stops the run with an error.
The value written is the passing end of the last bracket, so it is never on the failing side, and it lies within one sixty-fourth of the bracket of the true push-out point.
The reference CK to Q of each point is printed beside the search as ``reference_KIND_EDGE_ROW_COLUMN``.

The pulse width is the least width at which Q still takes the right value 0.9 ns after the rising edge of CK that captures it: the edge that starts a high pulse, and the edge that ends a low one.
A high pulse of CK must pass a one from the master to Q, and a low pulse must let the master take a one that D set while CK was high, and its rising edge pass it to Q.
Each search is made again passing a zero, and the wider of the two widths is written.
A pulse narrower than its ramp is drawn as a triangle through the same 50 % crossings.

The brackets are set for each corner in ``char/char.tcl``.

=================  ==============  ==============  ===========
Corner             setup (ns)      hold (ns)       pulse (ns)
=================  ==============  ==============  ===========
typ_1p20V_25C      0 to 0.64       -0.48 to 0.16   0 to 0.64
slow_1p08V_125C    0 to 1.28       -0.72 to 0.24   0 to 0.96
fast_1p32V_m40C    0 to 0.48       -0.36 to 0.12   0 to 0.48
=================  ==============  ==============  ===========

They give steps of 10 ps at typ, 15 to 20 ps at slow and 7.5 ps at fast.
The hold brackets pass above zero, because the hold of D rising came out at up to 40 ps at typ and 60 ps at slow when the schematic was characterised.

Capacitance, energy and leakage
-------------------------------

The delay deck clocks the slice seven times at each point, with half periods of 6 ns.
The second rising edge captures a one (Q rises), the fifth a zero (Q falls), and the others hold; D moves 1 ns into the low phase before each capture.
Each CK edge is given a window up to the next edge, in which the supply charge and the charge of the clock source are integrated.

* Q's internal energy (related to CK) is the energy drawn from VDD over the window of a capture, less the leakage of the state in which the window ends, and for the rise also less the load's C V^2.
* CK's internal energy is the mean of the edges two cycles after each capture, with D held at Q, when the inner nodes of the clocked stacks repeat from cycle to cycle.
  With Q held at one no inner net moves with CK.
  With Q held at zero the gated clock G = !(CK & MB) follows CK, and VDD charges it once a cycle.
  The cost of the clock pin itself is its charge, which the clock source delivers.
* The capacitance of CK is the mean charge of these quiet edges over VDD.
  The characteriser prints the charge of each kind of edge (Q rising, Q falling, Q quiet) beside the value it writes.
* The capacitance of D is the mean charge of four D edges over VDD, two with the master shut and two with it open.
* D's internal energy is the energy drawn from VDD over a 4 ns window from just before each D edge, less the leakage of the state in which the window ends.
  The input deck raises CK, moves D up and down with CK high (master shut), lowers CK and moves D again with CK low (master open), each edge 4.5 ns after the one before, so no clock edge falls inside a window.
  Both are written as ``internal_power`` groups of pin D, with ``when : "!CK"`` for the open master and ``when : "CK"`` for the shut one, over the D transition.
  With the master open, the master node M and its complement MB swing, and ``tests/char.test`` checks the written energy against V\ :sub:`DD`\ :sup:`2` times their extracted capacitance.
* Leakage is the VDD current at the operating point of each of the eight states of D, CK and Q, with the state checked from Q.
  The latches are set by nodesets on M, MB and S.
  MB is needed because with CK high the master holds a zero in the loop of MB and G, which M does not drive.
  The netlist must hold these three nodes, and a run in which ngspice ignored a nodeset on a missing node stops with an error.
  The energies take their leakage from these operating points, never from the current at the end of a window.

Every energy window must start and end settled, at every corner and table point, or the run stops with an error that names the window.
The decks measure, over the last 0.2 ns before each start and end, the mean VDD current and every net of the netlist other than the supplies and the inputs.
Q must move by at most 1 mV there and each inner net by at most 5 mV, and the VDD current beyond the leakage of the state there, times VDD over the whole window, must come to at most 1 % of the window's energy plus 0.02 fJ.
Inner nets between two devices of a stack, such as NC, SC and MN, are left at a threshold below a rail and creep towards it by subthreshold current for tens of nanoseconds; they move by up to about 3 mV in 0.2 ns at the ends of the windows and draw a few nanoamperes from VDD.
``tests/char.test`` compares the slow library's Q rise energy at CK 10 ps and 30 fF and its D fall energy with the master open at D 300 ps with single events simulated for 20 ns with a time step of at most 1 ps, whose leakage is the current of the 5 ns after them.

Clock-pin charge of the bit slice
---------------------------------

CK drives four 0.15 um devices, and its charge is their gate charge and that of the CK wiring inside the slice.
The charge of a CK edge depends a little on whether the slave swings during the edge, which is why the characteriser prints it for each kind of edge.
The planted fault ``tests/faults/ck_cap_halved.patch`` halves the CK capacitance of the typical library, and ``signoff``'s arcs check must catch it.
