# uctile

Uctile is a library of tiled register macros for IHP SG13G2 at 1.2 V, built for wide parallel registers whose clock power dominates the digital budget. A macro is two rows of pitch-matched full-custom slices mirrored about a shared VSS rail. One double-height clock driver slice at the centre buffers CK once for the whole macro, and one Metal3 spine track in each row carries it over every bit. The bit slice is a static single-phase flip-flop whose clock drives four small devices, so it needs no second phase and no local clock inverter. Every slice is drawn by a Magic Tcl procedure that calls the PDK's own device generators, so every transistor is an `sg13_lv_nmos` or an `sg13_lv_pmos`.

The clock driver draws its wide devices as many small rectangular units with a shared central drain and ptap islands between them. This adapts the octagonal cells of "Area-Efficient Layout Design for CMOS Output Transistors" (sections III-A and III-B), because the PDK forbids bent and ring gates (Gat.f). The procedure `uctile::unit_device` draws such a device, in finger or tiled style, and returns its predicted area, drain area and drain perimeter (`area_um2`, `ad_um2`, `pd_um`) from the paper's formulas rewritten for rectangular units.

The library is at its second step. The unit-device procedure with its test cells and the single-phase bit slice `uctile_dff` exist. The slice has its CDL, layout procedure, LEF, Liberty at typ, slow and fast from the project's own characteriser, a Verilog model whose specify block comes from the typical Liberty, and a datasheet in `doc/datasheets/`. The two-phase clock drivers left the library with the two-phase bit slice that they drove. The single-phase drivers, the tap slice, the 4-bit and 8-bit macros and the comparison with the PDK's flip-flops are not built yet, and each stands as a row of `signoff/pending`.

## Slices

| cell | contents | size |
|---|---|---|
| `uctile_dff` | static single-phase master-slave flip-flop with no reset; Q takes D on the rising edge of CK, which drives four 0.15 um devices | 15 sites (7.20 um) by 3.78 um |

`doc/bit_slice.rst` describes the bit slice's circuit, device sizes, ports, clock edges and layout, and why it has this form (`reports/latch_forms.md`).

## Test cells

| cell | contents |
|---|---|
| `uctile_ndev_finger` | NMOS in finger style, with its ptap strip under the rail beside the device |
| `uctile_ndev_tiled` | NMOS in tiled style, double height, with units on each side of the middle VSS rail and ptap islands between them |
| `uctile_pdev_finger` | PMOS in finger style, with its ntap strip under the rail beside the device |
| `uctile_pdev_tiled` | PMOS in tiled style |
| `uctile_halo_test` | a finger NMOS of 0.30 um fingers whose VSS rail carries a Metal1-to-TopMetal1 via stack, beside Metal2 and Metal3 lines at the 0.46 um rail halo, and a bit slice further along the rail with such a via stack on each of its rails |
| `uctile_dff_array` | four bit slices placed as a macro places them, two in each row, mirrored about the shared VSS rail; each row keeps its own spine pins |
| `uctile_ckdrv_*_n`, `_p`, `_ckn_n`, `_ckn_p`, `uctile_ckdrv_x1_first_*`, `uctile_ckdrv_x2_first_*` | the devices of the two-phase clock drivers, each drawn by `uctile::unit_device` as a cell of its own; they stay as test devices of the drain-capacitance bench |

The CDL schematic of each cell is in `cells/`, written apart from the layout.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off of what the build made (installed on the machine, see `signoff help`); only a last line of `SIGNOFF PASS` is signed off |
| Magic 8.3 with the IHP SG13G2 PDK under `$PDK_ROOT` | drawing, Magic DRC and GDS |
| Netgen, KLayout, ngspice | called by `signoff` for LVS, the PDK's DRC deck and simulation; ngspice also runs the project's benches and characterisation |
| OpenSTA (`sta`) | reads the Liberty fixture in `tests/liberty.test` and runs `report_power` in `tests/power.test` |
| OpenROAD (`openroad`) | runs `report_power` in `tests/power.test` with the kit's technology LEF and the slices' abstracts |
| tclsh 8.6 with tcltest | formulas, study, reports and tests |
| git, make | sources and build |

## Getting started

On a fresh machine, run these two commands from the project root:

```
make
make test
```

`make` draws every cell that exists (the test cells, the drivers' device cells, and the bit slice and its test array) with Magic in batch, runs Magic's DRC on each and writes `build/gds/CELL.gds`, `build/mag/CELL.mag` and the drawn size in `build/size/CELL.size`. `make test` extracts the cells with `signoff extract` (the test cells with `signoff/devices.toml`, the slices with `signoff/uctile.toml`), characterises the slices, and runs the tcltest suites in `tests/`, whose last line is `N passed, N failed`. The Liberty suite reads its fixture with OpenSTA (`sta`), and the power suite runs `report_power` in OpenSTA and in OpenROAD on a 4-bit register of the slices with each of the three libraries, failing on any warning. `make study` compares each test device's predicted area, AD and PD with the extraction and rewrites `reports/unit_device.md`. `tclsh study/latch_forms.tcl` reruns the schematic study of the flip-flop forms (about 1500 ngspice runs, 7 minutes on five free cores) and rewrites `reports/latch_forms.md`.

`make abstracts` writes the LEF abstract of every slice (now the bit slice) to `build/lef/CELL.lef` with Magic's `lef write`, characterises every slice at typ, slow and fast into `build/lib/uctile_CORNER.lib` (`make lib`, `tclsh char/char.tcl`, see `doc/characterisation.rst`), with setup and hold as 10 % push-out points of CK to Q and the internal energy of D with the master open and shut, and writes `build/verilog/CELL.v`, the Verilog model with a specify block that `char/specify.tcl` takes from the typical Liberty. `make views` does the same and copies the three kinds of file to the committed `lef/`, `lib/` and `verilog/`, so that `signoff run signoff/uctile.toml` compares the committed files with fresh ones. `tclsh char/datasheet.tcl CELL` writes the datasheet `doc/datasheets/CELL.md` from the committed Liberty and LEF. An abstract is CLASS BLOCK, and its SIZE is the slice boundary that the drawing sets with `uctile::set_boundary`, not the bounding box of the paint, over which the NWell reaches. The rail halo is OBS on Metal2 and Metal3. `magic/views.tcl` paints it just before `lef write` and never saves it, because Magic's DRC would space the slice's own metal from obstruction paint as from Metal2 (M2.b).

Every number that a procedure or script is given, whether an argument, an environment value such as `SIGNOFF_VDD`, or a figure read from a Liberty, netlist or ngspice output, is read by `uctile::number` in `magic/number.tcl`. It takes only plain finite decimals, so `Inf`, `NaN`, `1e400`, `0x2` and `010` (which Tcl itself would read as octal 8) are refused with the name of the value. The scripts check every argument and environment value before they delete, write or create a file, so a refused call leaves `build/` as it was. `uctile::unit_device` draws L up to 10 um (the kit's largest) and d up to `largest_d` of the template, and refuses a device cell wider than `widest_device_cell`.

The whole check is `.ci/run`. It installs the Debian packages it needs that are missing, checks every tool it calls, builds every cell from a clean `build/`, writes the abstracts, Liberty and timed models with `make abstracts`, runs `make test` and `make study`, runs `signoff run signoff/devices.toml` and `signoff run signoff/uctile.toml` whole and prints `signoff/pending`.

| run | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run` | 463 s | 799 s |
| characterisation (`tclsh char/char.tcl`, inside `make abstracts`, its simulations) | 145 s | 301 s |

These are wall-clock times on this machine from clean clones with an empty HOME, with `time .ci/run`: the 8-core run at commit 03439e5 and the 2-core run under `taskset -c 0,1` at commit 8b3a68d, whose changes since 03439e5 are in documents only. The characterisation figure is the time that `char/char.tcl` prints for its ngspice runs. On 2 cores `signoff run signoff/uctile.toml` takes the clock-edge benches (`spec`) 183 s, arcs 154 s and logic 114 s, partly at the same time.

## Sign-off

`signoff run signoff/devices.toml` holds the test cells and the two-phase drivers' device cells to the PDK's KLayout DRC, to LVS against their CDL, and to extraction. It also checks the template heights of the test devices, and runs the bench `benches/drain_cap.tcl`, which holds each test device's drain capacitance, with its drain wiring removed, within 10 % of the formula at typ, slow and fast. It plants the statement of work's fault of one unit device's gate left unconnected (`tests/faults/unit_gate_open.patch`) in a copy and requires LVS of `uctile_ndev_tiled` to fail on it. It also holds the halo test cell and the bit slice's test array to DRC and LVS. It writes its report to `build/signoff/devices/report.json`.

`signoff run signoff/uctile.toml` holds the bit slice to the PDK's DRC, LVS, extraction, its LEF, originality against the kit's cells, and its Verilog function in ngspice at typ, slow and fast. It reads the Liberty of each corner with OpenSTA and Yosys and simulates each kind of table again at one grid point (`liberty`, `arcs`): delays and slews within 5 % or 2 ps, the slice working at a setup, hold and pulse width, and pin capacitance, three leakage states and each pin's rise plus fall energy within a factor of 1.35. It compares the committed `lef/`, `lib/` and `verilog/` with the fresh files in `build/`. It runs the clock-edge bench `benches/clock_edge.tcl` on the extracted slice at each corner, which finds the slowest CK edge at which the slice keeps its value with D moving at its Liberty hold limit and 20 ps after the rising edge, and with a slow falling edge while D moves in the high phase, and must find it at or above the CK `max_transition` of the Liberty. The same bench sums the extracted wiring capacitance on CK, which must be at most 1.0 fF, and runs the hold-limit case at the CK `max_transition` with 30 mismatch samples at typ. It plants the statement of work's fault of the master latch's inner node cut (`tests/faults/master_node_cut.patch`) and requires LVS of `uctile_dff` to fail on it, and the fault of the clock-pin capacitance halved in the typical Liberty (`tests/faults/ck_cap_halved.patch`), which arcs must catch. That patch is tied to the committed figure, so it is made again whenever `lib/` changes.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, and a release is not made while that list holds a row, as it does while the slices and macros are not built.

Each row of `signoff/pending` is a key, two or more spaces and the reason. Keys of the form `NAME:CHECK[:ITEM]` are judged by signoff, where NAME is the configuration (`devices` for `signoff/devices.toml`, `uctile` for `signoff/uctile.toml`) and CHECK one of its checks. Keys starting with `plan:` name parts not built yet, keys starting with `study:` name misses of the unit-device study beyond 10 %, and keys starting with `miss:` name test cases that fail and stay in as listed misses, which their suites accept only while the row stands. Signoff ignores these kinds, and `.ci/run` prints them.

## Reports

| report | made by |
|---|---|
| `reports/unit_device.md` | `make study` (`tclsh study/unit_device.tcl`) |
| `reports/paper_example.md` | `tclsh study/paper_example.tcl` |
| `reports/latch_forms.md` | `tclsh study/latch_forms.tcl` |

Each report names the command and the commit that made it.

## Folders

| folder | contents |
|---|---|
| `magic/` | template numbers (`template.tcl`), the drawing helpers that every slice sources (`draw.tcl`), the papers' formulas in pure Tcl (`formulas.tcl`), the number reader that every script and procedure uses (`number.tcl`), `uctile::unit_device`, the bit slice (`dff.tcl`), slice placement for macros and the test array (`macro.tcl`), the halo test cell, the list of cells (`cells.tcl`), the build entry point and the LEF writer (`views.tcl`) |
| `cells/` | CDL schematic of every cell |
| `lef/` | committed LEF abstracts, written by `make views` |
| `lib/` | committed Liberty of every slice at each corner, written by `make views` |
| `verilog/` | Verilog model of every slice, with the specify block that `make views` writes from the typical Liberty |
| `char/` | the characteriser (`char.tcl`, its decks in `decks.tcl`), the Liberty writer (`liberty.tcl`), the specify and Liberty reader (`specify.tcl`) and the datasheet writer (`datasheet.tcl`) |
| `study/` | prediction against extraction for the unit device, the netlist reader, the papers' own example, and the study of flip-flop forms with the netlists of the forms that are not product cells |
| `benches/` | the ngspice runner that every simulation uses (`ngspice.tcl`), and the drain-capacitance and clock-edge benches that signoff runs |
| `reports/` | short generated reports, each naming the command that made it |
| `doc/` | the design review table (`design_review.rst`), the derivation of the formulas (`formulas.rst`), the bit slice (`bit_slice.rst`), characterisation (`characterisation.rst`) and the datasheets (`datasheets/`) |
| `signoff/` | signoff configurations and the pending list |
| `tests/` | tcltest suites run by `make test` |
