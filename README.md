# uctile

Uctile is a library of tiled register macros for IHP SG13G2 at 1.2 V, built for wide parallel registers whose clock power dominates the digital budget. A macro is two rows of pitch-matched full-custom slices mirrored about a shared VSS rail. One double-height clock driver slice at the centre makes both clock phases, and a Metal3 spine in each row carries them over every bit, so the bit slices have no local clock inverters. Every slice is drawn by a Magic Tcl procedure that calls the PDK's own device generators, so every transistor is an `sg13_lv_nmos` or an `sg13_lv_pmos`.

The clock driver draws its wide devices as many small rectangular units with a shared central drain and ptap islands between them. This adapts the octagonal cells of "Area-Efficient Layout Design for CMOS Output Transistors" (sections III-A and III-B), because the PDK forbids bent and ring gates (Gat.f). The procedure `uctile::unit_device` draws such a device, in finger or tiled style, and returns its predicted area, drain area and drain perimeter (`area_um2`, `ad_um2`, `pd_um`) from the paper's formulas rewritten for rectangular units.

The library is at its first step. The unit-device procedure and its five test cells exist. The bit slice, the clock drivers, the tap slice, the 4-bit and 8-bit macros, their views and the comparison with the PDK's flip-flops are not built yet, and each stands as a row of `signoff/pending`.

## Test cells

| cell | contents |
|---|---|
| `uctile_ndev_finger` | NMOS in finger style, with its ptap strip under the rail beside the device |
| `uctile_ndev_tiled` | NMOS in tiled style, double height, with units on each side of the middle VSS rail and ptap islands between them |
| `uctile_pdev_finger` | PMOS in finger style, with its ntap strip under the rail beside the device |
| `uctile_pdev_tiled` | PMOS in tiled style |
| `uctile_halo_test` | a finger NMOS of 0.30 um fingers whose VSS rail carries a Metal1-to-TopMetal1 via stack, beside Metal2 and Metal3 lines at the 0.46 um rail halo |

The CDL schematic of each cell is in `cells/`, written apart from the layout.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off of what the build made (installed on the machine, see `signoff help`); only a last line of `SIGNOFF PASS` is signed off |
| Magic 8.3 with the IHP SG13G2 PDK under `$PDK_ROOT` | drawing, Magic DRC and GDS |
| Netgen, KLayout, ngspice | called by `signoff` for LVS, the PDK's DRC deck and simulation |
| tclsh 8.6 with tcltest | formulas, study, reports and tests |
| git, make | sources and build |

## Getting started

On a fresh machine, run these two commands from the project root:

```
make
make test
```

`make` draws every cell that exists (now the five test cells) with Magic in batch, runs Magic's DRC on each and writes `build/gds/CELL.gds`, `build/mag/CELL.mag` and the drawn size in `build/size/CELL.size`. `make test` extracts the cells with `signoff extract signoff/devices.toml` and runs the tcltest suites in `tests/`, whose last line is `N passed, N failed`. `make study` compares each test device's predicted area, AD and PD with the extraction and rewrites `reports/unit_device.md`.

The whole check is `.ci/run`. It installs the Debian packages it needs that are missing, checks every tool it calls, builds every cell from a clean `build/`, runs `make test` and `make study`, runs `signoff run signoff/devices.toml` whole and prints `signoff/pending`.

| run | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `make` | 1.0 s | 0.8 s |
| `.ci/run` | 18 s | 25 s |

These are wall-clock times on this machine from a clean clone at commit 56f732f, with `time make` and `time .ci/run` (the 2-core runs under `taskset -c 0,1`).

## Sign-off

`signoff run signoff/devices.toml` holds the test cells to the PDK's KLayout DRC, to LVS against their CDL, and to extraction. It also checks the template heights of the test devices, and runs the bench `benches/drain_cap.tcl`, which holds each test device's drain capacitance, with its drain wiring removed, within 10 % of the formula at typ, slow and fast. It plants the statement of work's fault of one unit device's gate left unconnected (`tests/faults/unit_gate_open.patch`) in a copy and requires LVS of `uctile_ndev_tiled` to fail on it. It writes its report to `build/signoff/devices/report.json`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, and a release is not made while that list holds a row, as it does while the slices and macros are not built.

Each row of `signoff/pending` is a key, two or more spaces and the reason. Keys of the form `NAME:CHECK[:ITEM]` are judged by signoff, where NAME is the configuration (`devices` for `signoff/devices.toml`) and CHECK one of its checks. Keys starting with `plan:` name parts not built yet, and keys starting with `study:` name misses of the unit-device study beyond 10 %. Signoff ignores both kinds, and `.ci/run` prints them.

## Reports

| report | made by |
|---|---|
| `reports/unit_device.md` | `make study` (`tclsh study/unit_device.tcl`) |
| `reports/paper_example.md` | `tclsh study/paper_example.tcl` |

Each report names the command and the commit that made it.

## Folders

| folder | contents |
|---|---|
| `magic/` | template numbers (`template.tcl`), the papers' formulas in pure Tcl (`formulas.tcl`), `uctile::unit_device`, the halo test cell, the list of test cells (`cells.tcl`) and the build entry point |
| `cells/` | CDL schematic of every cell |
| `study/` | prediction against extraction for the unit device, the netlist reader, and the papers' own example |
| `benches/` | the drain-capacitance bench that signoff runs |
| `reports/` | short generated reports, each naming the command that made it |
| `doc/` | the design review table (`design_review.rst`) and the derivation of the formulas (`formulas.rst`) |
| `signoff/` | signoff configurations and the pending list |
| `tests/` | tcltest suites run by `make test` |
