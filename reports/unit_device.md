# Unit device: prediction against extraction

Made by `tclsh study/unit_device.tcl` (or `make study`) from the project root at commit uncommitted + changes. It ran `signoff extract signoff/devices.toml uctile_ndev_finger uctile_ndev_tiled uctile_pdev_finger uctile_pdev_tiled uctile_halo_test`, read each `build/extracted/CELL.spice`, and summed AD and PD over every device terminal on net D. The area is the bounding box that `make` recorded from Magic in `build/size/CELL.size`, the figure that signoff reports as CELL.area_um2. The prediction is `uctile::formulas::predict` with the cell's own arguments. The halo test cell adds a via stack and lines beside its device, so only its AD and PD are compared.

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

## Misses beyond 10.0 %

None of the 14 figures misses by more than 10.0 %.

## Styles compared

For the same W and d, the finger and tiled NMOS have extracted drain areas of 0.7296 and 0.7296 um2, and drain perimeters of 5.36 and 6.88 um. The PMOS pair has 1.5200 and 1.5200 um2, and 11.04 and 14.08 um. A rectangular unit puts each drain strip between two fingers, as the finger style does, so the drain area depends only on W, d and c, and the tiled style adds the strip ends of its extra fingers to the perimeter.
