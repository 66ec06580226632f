# Unit device: prediction against extraction

Made by `tclsh study/unit_device.tcl` (or `make study`) from the project root at commit 2e2ac5f. It ran `signoff extract signoff/devices.toml uctile_ndev_finger uctile_ndev_tiled uctile_pdev_finger uctile_pdev_tiled uctile_halo_test`, read each `build/extracted/CELL.spice`, and summed AD and PD over every device terminal on net D. The area is the bounding box that `make` recorded from Magic in `build/size/CELL.size`, the figure that signoff reports as CELL.area_um2. The prediction is `uctile::formulas::predict` with the cell's own arguments. The halo test cell adds a via stack and lines beside its device, so only its AD and PD are compared. The drain capacitance (cdrain_ff) is the device part that the bench `benches/drain_cap.tcl` measured at the typ corner through `signoff sim signoff/devices.toml drain_cap_CELL --corner typ`, with every wiring capacitor on the drain net left out, against `uctile::formulas::drain_cap`.

| cell | figure | predicted | extracted | miss (%) |
|---|---|---|---|---|
| uctile_ndev_finger | area_um2 | 5.8464 | 5.8464 | +0.00 |
| uctile_ndev_finger | ad_um2 | 0.7296 | 0.7296 | +0.00 |
| uctile_ndev_finger | pd_um | 5.3600 | 5.3600 | +0.00 |
| uctile_ndev_tiled | area_um2 | 10.7520 | 10.7520 | +0.00 |
| uctile_ndev_tiled | ad_um2 | 0.7296 | 0.7296 | +0.00 |
| uctile_ndev_tiled | pd_um | 6.8800 | 6.8800 | +0.00 |
| uctile_pdev_finger | area_um2 | 11.8272 | 11.8272 | +0.00 |
| uctile_pdev_finger | ad_um2 | 1.5200 | 1.5200 | +0.00 |
| uctile_pdev_finger | pd_um | 11.0400 | 11.0400 | +0.00 |
| uctile_pdev_tiled | area_um2 | 16.7040 | 16.7040 | +0.00 |
| uctile_pdev_tiled | ad_um2 | 1.5200 | 1.5200 | +0.00 |
| uctile_pdev_tiled | pd_um | 14.0800 | 14.0800 | +0.00 |
| uctile_halo_test | ad_um2 | 0.4560 | 0.4560 | +0.00 |
| uctile_halo_test | pd_um | 5.4400 | 5.4400 | +0.00 |
| uctile_ndev_finger | cdrain_ff | 2.4844 | 2.4827 | +0.07 |
| uctile_ndev_tiled | cdrain_ff | 2.5221 | 2.5187 | +0.14 |
| uctile_pdev_finger | cdrain_ff | 3.8851 | 3.8920 | -0.18 |
| uctile_pdev_tiled | cdrain_ff | 3.9565 | 3.9702 | -0.35 |

## Drain capacitance at the typ corner

The prediction is the sum of a width term, an area term (AD) and a perimeter term (the STI edge, PD less W). Their coefficients are the drain charge per um of W, per um2 of AD and per um of STI edge of single kit devices of the cell's finger width, simulated in the same run. AD and PD are the formulas' own. The wiring on the drain net, left out of both sides, is shown for scale. All values are in fF.

| cell | width term | area term | perimeter term | predicted | extracted devices | drain wiring |
|---|---|---|---|---|---|---|
| uctile_ndev_finger | 1.847 | 0.604 | 0.034 | 2.484 | 2.483 | 0.844 |
| uctile_ndev_tiled | 1.851 | 0.604 | 0.067 | 2.522 | 2.519 | 1.378 |
| uctile_pdev_finger | 2.698 | 1.096 | 0.091 | 3.885 | 3.892 | 1.790 |
| uctile_pdev_tiled | 2.678 | 1.096 | 0.182 | 3.956 | 3.970 | 2.494 |

## Misses beyond 10.0 %

None of the 18 figures misses by more than 10.0 %.

## Styles compared

For the same W and d, the finger and tiled NMOS have extracted drain areas of 0.7296 and 0.7296 um2, and drain perimeters of 5.36 and 6.88 um. The PMOS pair has 1.5200 and 1.5200 um2, and 11.04 and 14.08 um. A rectangular unit puts each drain strip between two fingers, as the finger style does, so the drain area depends only on W, d and c, and the tiled style adds the strip ends of its extra fingers to the perimeter. With the wiring on the drain net, the drain carries 3.90 fF in the tiled NMOS against 3.33 fF in the finger NMOS, and 6.46 against 5.68 fF for the PMOS, at the typ corner.
