Characterisation
================

The Liberty files in ``lib/`` come from the project's own ngspice runs on the netlist that ``signoff extract`` writes for each slice (``build/extracted/CELL.spice``), with the PDK's models and start-up file at the three corners of ``signoff/uctile.toml``.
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

You characterise every slice at every corner with::

    make lib                 # or: tclsh char/char.tcl [--corner NAME ...] [--jobs N]

``make lib`` first draws and extracts what it needs.
Each table is one ngspice process that loops over its points in its control block, on one thread and in its own run folder, ``build/char/CORNER/CELL/TABLE``.
The processes run in parallel, as many as ``nproc`` gives.
Nothing is random, so two runs on the same machine give the same files.
``make abstracts`` also writes ``build/verilog/CELL.v``, the Verilog model with a specify block that ``char/specify.tcl`` takes from the typical library, and ``make views`` copies it to ``verilog/``.
``signoff run signoff/uctile.toml`` compares ``lib/`` and ``verilog/`` with the fresh files (``[[rebuilt]]``) and simulates every arc again (``liberty``, ``arcs``).

Conventions
-----------

Inputs are straight ramps.
A transition is the 20 to 80 % time, delays are taken at 50 %, and CKN is always driven as the exact complement of CKP on the same ramp, as the spine drives it.
Times are in ns, capacitances in pF, internal energies in pJ and leakage in pW.

=========================  ==========================================  =====================================
Table                      Index                                       Points
=========================  ==========================================  =====================================
CKP to Q delay, slew       CKP transition x Q load                     0.01 to 0.15 ns x 0.5 to 30 fF (5 x 5)
Q internal energy          CKP transition x Q load                     as the delay
CKP internal energy        CKP transition                              5
D internal energy          D transition, master open and shut          0.01 to 0.3 ns (3)
setup, hold of D           CKP transition x D transition               0.01 to 0.15 ns x 0.01 to 0.3 ns (3 x 3)
pulse width of CKP         CKP transition                              3
=========================  ==========================================  =====================================

Delay and constraint tables are indexed over ``input_net_transition`` or the pin transitions, and power tables over ``input_transition_time``, the only transition variable that OpenSTA accepts on a power table.
The CKP index ends at 0.15 ns, the slowest spine edge that the race bench passes, and that is ``max_transition`` on CKP and CKN.
The load index ends at 30 fF, a routed macro pin with a PDK cell behind it.

Setup, hold and pulse width
---------------------------

Setup and hold are push-out points.
The value written is the data time at which CKP to Q has grown by 10 % over its value with D long settled, at the same CKP transition, D transition and Q load (4 fF).
CKP to Q is taken from the 50 % point of CKP to the 50 % point of Q.
For setup, D moves to the new value the given time before the rising edge of CKP, and the reference run moves it at 0.7 ns, before the master opens.
For hold, D moves away the given time after the edge, Q must take the old value, and in the reference run D stays until the run ends.
A run counts as passing when Q ends within 10 % of the rail that a correct capture gives and CKP to Q is at most 1.1 times the reference.
A run in which Q never reaches that rail counts as failing, because the failing end of every bracket looks like that.
If Q does not switch in the reference run, the search stops with an error.

Each point is a bracketed bisection of six steps.
Both ends of the bracket are simulated first, and a bracket whose ends agree stops the run with an error.
The value written is the passing end of the last bracket, so it is never on the failing side, and it lies within one sixty-fourth of the bracket of the true push-out point.
The reference CKP to Q of each point is printed beside the search as ``reference_KIND_EDGE_ROW_COLUMN``.

The pulse width is the least width at which Q still takes the right value 0.9 ns after the edge.
A high pulse of CKP must pass a one from the master to Q, and a low pulse must let the master take a one that D set while CKP was high.
A pulse narrower than its ramp is drawn as a triangle through the same 50 % crossings.

The brackets are set for each corner in ``char/char.tcl`` (setup 0 to 0.64 ns at typ, 0 to 1.28 ns at slow, 0 to 0.48 ns at fast, hold the negated ranges, with -1.0 ns at slow, and pulse widths 0 to 0.64, 0.96 and 0.48 ns).
They give steps of 10 ps at typ, 15 to 20 ps at slow and 7.5 ps at fast.

Capacitance, energy and leakage
-------------------------------

The delay deck clocks the slice seven times at each point.
The second rising edge captures a one (Q rises), the fifth a zero (Q falls), and the others hold.
Each CKP edge is given a window up to the next edge, in which the supply charge and the charge of each clock source are integrated.

* Q's internal energy (related to CKP) is the energy drawn from VDD over the window of a capture, less the leakage current at the end of the window, and for the rise also less the load's C V^2.
* CKP's internal energy is that of the edges two cycles after a capture, with D held, when the inner nodes of the clocked stacks repeat from cycle to cycle.
  Over a whole cycle it is close to zero, because a clock edge moves no net charge out of VDD when Q stays, and the clock's cost is the charge of its own pin.
* The capacitance of CKP and of CKN is the mean charge of these quiet edges over VDD.
  The characteriser prints the charge of each kind of edge (Q rising, Q falling, Q quiet) beside the value it writes.
* The capacitance of D is the mean charge of four D edges over VDD, two with the master shut and two with it open.
* D's internal energy is the energy drawn from VDD over a 1 ns window from just before each D edge, less the leakage current at the end of the window.
  The input deck moves D with CKP high (master shut) and again with CKP low (master open), and no clock edge falls inside a window.
  Both are written as ``internal_power`` groups of pin D, with ``when : "!CKP & CKN"`` for the open master and ``when : "CKP & !CKN"`` for the shut one, over the D transition.
  With the master open, D's complement, the master node and its complement swing, and ``tests/char.test`` checks the written energy against V\ :sub:`DD`\ :sup:`2` times their extracted capacitance.
* Leakage is the VDD current at the operating point of each of the eight states of D, CKP and Q, with the latches set by nodesets, and the state checked from Q.

Clock-pin charge of the bit slice
---------------------------------

The charge that CKP draws depends a little on whether the slave swings during the edge.
At 0.06 ns and typ it is 2.63 fF with Q rising, 2.96 fF with Q falling and 2.87 fF with Q quiet, of which about 2 fF is the spine wiring inside the slice, which does not depend on data.
``signoff``'s arcs check measured 2.58 to 3.02 fF, so the planted fault ``tests/faults/ck_cap_halved.patch`` (1.43 fF in the typical library) falls outside its factor of 1.35 and is caught.
These figures are from ``tclsh char/char.tcl`` and ``signoff run signoff/uctile.toml`` at commit 336824b.
