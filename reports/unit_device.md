# Unit device: prediction against extraction

Made by `tclsh study/unit_device.tcl` (or `make study`) from the project root at commit d104cb5. It ran `signoff extract signoff/devices.toml uctile_ndev_finger uctile_ndev_tiled uctile_pdev_finger uctile_pdev_tiled uctile_ckdrv_finger_x1_n uctile_ckdrv_finger_x1_p uctile_ckdrv_finger_x1_ckn_n uctile_ckdrv_finger_x1_ckn_p uctile_ckdrv_tiled_x1_n uctile_ckdrv_tiled_x1_p uctile_ckdrv_tiled_x1_ckn_n uctile_ckdrv_tiled_x1_ckn_p uctile_ckdrv_finger_x2_n uctile_ckdrv_finger_x2_p uctile_ckdrv_finger_x2_ckn_n uctile_ckdrv_finger_x2_ckn_p uctile_ckdrv_tiled_x2_n uctile_ckdrv_tiled_x2_p uctile_ckdrv_tiled_x2_ckn_n uctile_ckdrv_tiled_x2_ckn_p uctile_ckdrv_x1_first_n uctile_ckdrv_x1_first_p uctile_ckdrv_x2_first_n uctile_ckdrv_x2_first_p uctile_halo_test`, read each `build/extracted/CELL.spice`, and summed AD and PD over every device terminal on net D. The area is the bounding box that `make` recorded from Magic in `build/size/CELL.size`, the figure that signoff reports as CELL.area_um2. The prediction is `uctile::formulas::predict` with the cell's own arguments. The halo test cell adds a via stack and lines beside its device, so only its AD and PD are compared. The drain capacitance (cdrain_ff) is the device part that the bench `benches/drain_cap.tcl` measured at the typ corner through `signoff sim signoff/devices.toml drain_cap_CELL --corner typ`, with every wiring capacitor on the drain net left out, against `uctile::formulas::drain_cap`.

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
| uctile_ckdrv_finger_x1_n | area_um2 | 3.2064 | 3.2064 | +0.00 |
| uctile_ckdrv_finger_x1_n | ad_um2 | 0.2280 | 0.2280 | +0.00 |
| uctile_ckdrv_finger_x1_n | pd_um | 1.9600 | 1.9600 | +0.00 |
| uctile_ckdrv_finger_x1_p | area_um2 | 5.1360 | 5.1360 | +0.00 |
| uctile_ckdrv_finger_x1_p | ad_um2 | 0.3420 | 0.3420 | +0.00 |
| uctile_ckdrv_finger_x1_p | pd_um | 2.5600 | 2.5600 | +0.00 |
| uctile_ckdrv_finger_x1_ckn_n | area_um2 | 2.6304 | 2.6304 | +0.00 |
| uctile_ckdrv_finger_x1_ckn_n | ad_um2 | 0.1140 | 0.1140 | +0.00 |
| uctile_ckdrv_finger_x1_ckn_n | pd_um | 1.3600 | 1.3600 | +0.00 |
| uctile_ckdrv_finger_x1_ckn_p | area_um2 | 4.0560 | 4.0560 | +0.00 |
| uctile_ckdrv_finger_x1_ckn_p | ad_um2 | 0.1710 | 0.1710 | +0.00 |
| uctile_ckdrv_finger_x1_ckn_p | pd_um | 1.6600 | 1.6600 | +0.00 |
| uctile_ckdrv_tiled_x1_n | area_um2 | 7.0272 | 7.0272 | +0.00 |
| uctile_ckdrv_tiled_x1_n | ad_um2 | 0.2280 | 0.2280 | +0.00 |
| uctile_ckdrv_tiled_x1_n | pd_um | 2.7200 | 2.7200 | +0.00 |
| uctile_ckdrv_tiled_x1_p | area_um2 | 5.6784 | 5.6784 | +0.00 |
| uctile_ckdrv_tiled_x1_p | ad_um2 | 0.3420 | 0.3420 | +0.00 |
| uctile_ckdrv_tiled_x1_p | pd_um | 3.3200 | 3.3200 | +0.00 |
| uctile_ckdrv_tiled_x1_ckn_n | area_um2 | 2.6304 | 2.6304 | +0.00 |
| uctile_ckdrv_tiled_x1_ckn_n | ad_um2 | 0.1140 | 0.1140 | +0.00 |
| uctile_ckdrv_tiled_x1_ckn_n | pd_um | 1.3600 | 1.3600 | +0.00 |
| uctile_ckdrv_tiled_x1_ckn_p | area_um2 | 4.0560 | 4.0560 | +0.00 |
| uctile_ckdrv_tiled_x1_ckn_p | ad_um2 | 0.1710 | 0.1710 | +0.00 |
| uctile_ckdrv_tiled_x1_ckn_p | pd_um | 1.6600 | 1.6600 | +0.00 |
| uctile_ckdrv_finger_x2_n | area_um2 | 4.8096 | 4.8096 | +0.00 |
| uctile_ckdrv_finger_x2_n | ad_um2 | 0.4560 | 0.4560 | +0.00 |
| uctile_ckdrv_finger_x2_n | pd_um | 3.9200 | 3.9200 | +0.00 |
| uctile_ckdrv_finger_x2_p | area_um2 | 7.1904 | 7.1904 | +0.00 |
| uctile_ckdrv_finger_x2_p | ad_um2 | 0.6840 | 0.6840 | +0.00 |
| uctile_ckdrv_finger_x2_p | pd_um | 5.1200 | 5.1200 | +0.00 |
| uctile_ckdrv_finger_x2_ckn_n | area_um2 | 3.2064 | 3.2064 | +0.00 |
| uctile_ckdrv_finger_x2_ckn_n | ad_um2 | 0.2280 | 0.2280 | +0.00 |
| uctile_ckdrv_finger_x2_ckn_n | pd_um | 1.9600 | 1.9600 | +0.00 |
| uctile_ckdrv_finger_x2_ckn_p | area_um2 | 5.1360 | 5.1360 | +0.00 |
| uctile_ckdrv_finger_x2_ckn_p | ad_um2 | 0.3420 | 0.3420 | +0.00 |
| uctile_ckdrv_finger_x2_ckn_p | pd_um | 2.5600 | 2.5600 | +0.00 |
| uctile_ckdrv_tiled_x2_n | area_um2 | 9.3696 | 9.3696 | +0.00 |
| uctile_ckdrv_tiled_x2_n | ad_um2 | 0.4560 | 0.4560 | +0.00 |
| uctile_ckdrv_tiled_x2_n | pd_um | 5.4400 | 5.4400 | +0.00 |
| uctile_ckdrv_tiled_x2_p | area_um2 | 8.9232 | 8.9232 | +0.00 |
| uctile_ckdrv_tiled_x2_p | ad_um2 | 0.6840 | 0.6840 | +0.00 |
| uctile_ckdrv_tiled_x2_p | pd_um | 6.6400 | 6.6400 | +0.00 |
| uctile_ckdrv_tiled_x2_ckn_n | area_um2 | 7.0272 | 7.0272 | +0.00 |
| uctile_ckdrv_tiled_x2_ckn_n | ad_um2 | 0.2280 | 0.2280 | +0.00 |
| uctile_ckdrv_tiled_x2_ckn_n | pd_um | 2.7200 | 2.7200 | +0.00 |
| uctile_ckdrv_tiled_x2_ckn_p | area_um2 | 5.6784 | 5.6784 | +0.00 |
| uctile_ckdrv_tiled_x2_ckn_p | ad_um2 | 0.3420 | 0.3420 | +0.00 |
| uctile_ckdrv_tiled_x2_ckn_p | pd_um | 3.3200 | 3.3200 | +0.00 |
| uctile_ckdrv_x1_first_n | area_um2 | 2.6304 | 2.6304 | +0.00 |
| uctile_ckdrv_x1_first_n | ad_um2 | 0.1140 | 0.1140 | +0.00 |
| uctile_ckdrv_x1_first_n | pd_um | 1.3600 | 1.3600 | +0.00 |
| uctile_ckdrv_x1_first_p | area_um2 | 4.0560 | 4.0560 | +0.00 |
| uctile_ckdrv_x1_first_p | ad_um2 | 0.1710 | 0.1710 | +0.00 |
| uctile_ckdrv_x1_first_p | pd_um | 1.6600 | 1.6600 | +0.00 |
| uctile_ckdrv_x2_first_n | area_um2 | 3.2064 | 3.2064 | +0.00 |
| uctile_ckdrv_x2_first_n | ad_um2 | 0.2280 | 0.2280 | +0.00 |
| uctile_ckdrv_x2_first_n | pd_um | 1.9600 | 1.9600 | +0.00 |
| uctile_ckdrv_x2_first_p | area_um2 | 5.1360 | 5.1360 | +0.00 |
| uctile_ckdrv_x2_first_p | ad_um2 | 0.3420 | 0.3420 | +0.00 |
| uctile_ckdrv_x2_first_p | pd_um | 2.5600 | 2.5600 | +0.00 |
| uctile_halo_test | ad_um2 | 0.4560 | 0.4560 | +0.00 |
| uctile_halo_test | pd_um | 5.4400 | 5.4400 | +0.00 |
| uctile_ndev_finger | cdrain_ff | 2.4844 | 2.4827 | +0.07 |
| uctile_ndev_tiled | cdrain_ff | 2.5221 | 2.5187 | +0.14 |
| uctile_pdev_finger | cdrain_ff | 3.8851 | 3.8920 | -0.18 |
| uctile_pdev_tiled | cdrain_ff | 3.9565 | 3.9702 | -0.35 |
| uctile_ckdrv_finger_x1_n | cdrain_ff | 0.7834 | 0.7826 | +0.11 |
| uctile_ckdrv_finger_x1_p | cdrain_ff | 0.8759 | 0.8777 | -0.20 |
| uctile_ckdrv_finger_x1_ckn_n | cdrain_ff | 0.4012 | 0.4003 | +0.21 |
| uctile_ckdrv_finger_x1_ckn_p | cdrain_ff | 0.4469 | 0.4486 | -0.38 |
| uctile_ckdrv_tiled_x1_n | cdrain_ff | 0.8024 | 0.8006 | +0.21 |
| uctile_ckdrv_tiled_x1_p | cdrain_ff | 0.8938 | 0.8972 | -0.38 |
| uctile_ckdrv_tiled_x1_ckn_n | cdrain_ff | 0.4012 | 0.4003 | +0.21 |
| uctile_ckdrv_tiled_x1_ckn_p | cdrain_ff | 0.4469 | 0.4486 | -0.38 |
| uctile_ckdrv_finger_x2_n | cdrain_ff | 1.5669 | 1.5652 | +0.11 |
| uctile_ckdrv_finger_x2_p | cdrain_ff | 1.7519 | 1.7553 | -0.20 |
| uctile_ckdrv_finger_x2_ckn_n | cdrain_ff | 0.7834 | 0.7826 | +0.11 |
| uctile_ckdrv_finger_x2_ckn_p | cdrain_ff | 0.8759 | 0.8777 | -0.20 |
| uctile_ckdrv_tiled_x2_n | cdrain_ff | 1.6047 | 1.6013 | +0.21 |
| uctile_ckdrv_tiled_x2_p | cdrain_ff | 1.7876 | 1.7944 | -0.38 |
| uctile_ckdrv_tiled_x2_ckn_n | cdrain_ff | 0.8024 | 0.8006 | +0.21 |
| uctile_ckdrv_tiled_x2_ckn_p | cdrain_ff | 0.8938 | 0.8972 | -0.38 |

## Drain capacitance at the typ corner

The prediction is the sum of a width term, an area term (AD) and a perimeter term (the STI edge, PD less W). Their coefficients are the drain charge per um of W, per um2 of AD and per um of STI edge of single kit devices of the cell's finger width, simulated in the same run. AD and PD are the formulas' own. The wiring on the drain net, left out of both sides, is shown for scale. All values are in fF.

| cell | width term | area term | perimeter term | predicted | extracted devices | drain wiring |
|---|---|---|---|---|---|---|
| uctile_ndev_finger | 1.847 | 0.604 | 0.034 | 2.484 | 2.483 | 0.844 |
| uctile_ndev_tiled | 1.851 | 0.604 | 0.067 | 2.522 | 2.519 | 1.378 |
| uctile_pdev_finger | 2.698 | 1.096 | 0.091 | 3.885 | 3.892 | 1.790 |
| uctile_pdev_tiled | 2.678 | 1.096 | 0.182 | 3.956 | 3.970 | 2.494 |
| uctile_ckdrv_finger_x1_n | 0.578 | 0.189 | 0.017 | 0.783 | 0.783 | 0.308 |
| uctile_ckdrv_finger_x1_p | 0.606 | 0.247 | 0.023 | 0.876 | 0.878 | 0.396 |
| uctile_ckdrv_finger_x1_ckn_n | 0.290 | 0.094 | 0.017 | 0.401 | 0.400 | 0.286 |
| uctile_ckdrv_finger_x1_ckn_p | 0.301 | 0.123 | 0.023 | 0.447 | 0.449 | 0.279 |
| uctile_ckdrv_tiled_x1_n | 0.580 | 0.189 | 0.034 | 0.802 | 0.801 | 0.791 |
| uctile_ckdrv_tiled_x1_p | 0.602 | 0.247 | 0.046 | 0.894 | 0.897 | 0.573 |
| uctile_ckdrv_tiled_x1_ckn_n | 0.290 | 0.094 | 0.017 | 0.401 | 0.400 | 0.286 |
| uctile_ckdrv_tiled_x1_ckn_p | 0.301 | 0.123 | 0.023 | 0.447 | 0.449 | 0.279 |
| uctile_ckdrv_finger_x2_n | 1.156 | 0.377 | 0.034 | 1.567 | 1.565 | 0.632 |
| uctile_ckdrv_finger_x2_p | 1.213 | 0.493 | 0.046 | 1.752 | 1.755 | 0.809 |
| uctile_ckdrv_finger_x2_ckn_n | 0.578 | 0.189 | 0.017 | 0.783 | 0.783 | 0.308 |
| uctile_ckdrv_finger_x2_ckn_p | 0.606 | 0.247 | 0.023 | 0.876 | 0.878 | 0.396 |
| uctile_ckdrv_tiled_x2_n | 1.160 | 0.377 | 0.067 | 1.605 | 1.601 | 1.374 |
| uctile_ckdrv_tiled_x2_p | 1.203 | 0.493 | 0.091 | 1.788 | 1.794 | 1.202 |
| uctile_ckdrv_tiled_x2_ckn_n | 0.580 | 0.189 | 0.034 | 0.802 | 0.801 | 0.791 |
| uctile_ckdrv_tiled_x2_ckn_p | 0.602 | 0.247 | 0.046 | 0.894 | 0.897 | 0.573 |

## Misses beyond 10.0 %

None of the 94 figures in the table misses by more than 10.0 %. The drain wiring is compared on its own below.

## Drain wiring

The bench also predicts the wiring capacitance of the drain net from the metal that `uctile::unit_device` paints on it. It reads the boxes joined to the D label in the cell's own paint in `build/mag/CELL.mag` (the Metal1 drain pads, the Via1 cuts, the Metal2 drain bus and, in a tiled NMOS, the Metal2 drain strap of the crossing column) and takes each box as lying over the substrate. The Metal1 and Metal2 terms are the area times the kit's `defaultareacap` plus the outline times its `defaultperimeter`, read from the nominal variant of the extract section that `ihp-sg13g2.tech` includes (35.015 aF/um2 and 39.585 aF/um for Metal1, 18.180 aF/um2 and 34.798 aF/um for Metal2). The generator's Metal1 on the drain contact strips lies in the device subcell and is left out.

The extracted wiring that the bench strips from net D also holds coupling to other nets, which a prediction to substrate cannot hold. The coupling to the gate (last column) is therefore left out of the comparison, and the prediction is compared with the wiring from D to the rail, its well and the substrate. That part still holds the sidewall coupling from the drain metal to the source straps and the rail, because they are on the same node as the substrate (the NMOS taps tie the substrate to VSS, and the PMOS NWell is VDD), so Magic's netlist cannot separate them. It also reflects the shielding of the bus by the diffusion, the gates and the Metal1 below it, which the prediction ignores. The extraction does not change with the corner. All values are in fF.

| cell | Metal1 term | Metal2 term | predicted | extracted to rail and substrate | miss (%) | coupling to G |
|---|---|---|---|---|---|---|
| uctile_ndev_finger | 0.1013 | 0.1199 | 0.2213 | 0.7030 | -68.5 | 0.1412 |
| uctile_ndev_tiled | 0.2026 | 0.4791 | 0.6818 | 1.0472 | -34.9 | 0.3305 |
| uctile_pdev_finger | 0.2026 | 0.2730 | 0.4757 | 1.4962 | -68.2 | 0.2942 |
| uctile_pdev_tiled | 0.4052 | 0.5793 | 0.9845 | 1.9255 | -48.9 | 0.5682 |
| uctile_ckdrv_finger_x1_n | 0.0507 | 0.0569 | 0.1076 | 0.2423 | -55.6 | 0.0660 |
| uctile_ckdrv_finger_x1_p | 0.0507 | 0.0569 | 0.1076 | 0.3273 | -67.1 | 0.0688 |
| uctile_ckdrv_finger_x1_ckn_n | 0.0507 | 0.0569 | 0.1076 | 0.2070 | -48.0 | 0.0794 |
| uctile_ckdrv_finger_x1_ckn_p | 0.0507 | 0.0569 | 0.1076 | 0.2134 | -49.6 | 0.0658 |
| uctile_ckdrv_tiled_x1_n | 0.1013 | 0.3172 | 0.4185 | 0.5794 | -27.8 | 0.2115 |
| uctile_ckdrv_tiled_x1_p | 0.1013 | 0.1199 | 0.2213 | 0.4386 | -49.6 | 0.1346 |
| uctile_ckdrv_tiled_x1_ckn_n | 0.0507 | 0.0569 | 0.1076 | 0.2070 | -48.0 | 0.0794 |
| uctile_ckdrv_tiled_x1_ckn_p | 0.0507 | 0.0569 | 0.1076 | 0.2134 | -49.6 | 0.0658 |
| uctile_ckdrv_finger_x2_n | 0.1013 | 0.1199 | 0.2213 | 0.4972 | -55.5 | 0.1349 |
| uctile_ckdrv_finger_x2_p | 0.1013 | 0.1199 | 0.2213 | 0.6686 | -66.9 | 0.1400 |
| uctile_ckdrv_finger_x2_ckn_n | 0.0507 | 0.0569 | 0.1076 | 0.2423 | -55.6 | 0.0660 |
| uctile_ckdrv_finger_x2_ckn_p | 0.0507 | 0.0569 | 0.1076 | 0.3273 | -67.1 | 0.0688 |
| uctile_ckdrv_tiled_x2_n | 0.2026 | 0.4658 | 0.6684 | 0.9908 | -32.5 | 0.3828 |
| uctile_ckdrv_tiled_x2_p | 0.2026 | 0.2730 | 0.4757 | 0.9219 | -48.4 | 0.2798 |
| uctile_ckdrv_tiled_x2_ckn_n | 0.1013 | 0.3172 | 0.4185 | 0.5794 | -27.8 | 0.2115 |
| uctile_ckdrv_tiled_x2_ckn_p | 0.1013 | 0.1199 | 0.2213 | 0.4386 | -49.6 | 0.1346 |

Misses beyond 10.0 %:

- uctile_ndev_finger: -68.5 % (predicted 0.2213 fF, extracted 0.7030 fF), pending key study:wiring:uctile_ndev_finger
- uctile_pdev_finger: -68.2 % (predicted 0.4757 fF, extracted 1.4962 fF), pending key study:wiring:uctile_pdev_finger
- uctile_ckdrv_finger_x1_p: -67.1 % (predicted 0.1076 fF, extracted 0.3273 fF), pending key study:wiring:uctile_ckdrv_finger_x1_p
- uctile_ckdrv_finger_x2_ckn_p: -67.1 % (predicted 0.1076 fF, extracted 0.3273 fF), pending key study:wiring:uctile_ckdrv_finger_x2_ckn_p
- uctile_ckdrv_finger_x2_p: -66.9 % (predicted 0.2213 fF, extracted 0.6686 fF), pending key study:wiring:uctile_ckdrv_finger_x2_p
- uctile_ckdrv_finger_x1_n: -55.6 % (predicted 0.1076 fF, extracted 0.2423 fF), pending key study:wiring:uctile_ckdrv_finger_x1_n
- uctile_ckdrv_finger_x2_ckn_n: -55.6 % (predicted 0.1076 fF, extracted 0.2423 fF), pending key study:wiring:uctile_ckdrv_finger_x2_ckn_n
- uctile_ckdrv_finger_x2_n: -55.5 % (predicted 0.2213 fF, extracted 0.4972 fF), pending key study:wiring:uctile_ckdrv_finger_x2_n
- uctile_ckdrv_finger_x1_ckn_p: -49.6 % (predicted 0.1076 fF, extracted 0.2134 fF), pending key study:wiring:uctile_ckdrv_finger_x1_ckn_p
- uctile_ckdrv_tiled_x1_ckn_p: -49.6 % (predicted 0.1076 fF, extracted 0.2134 fF), pending key study:wiring:uctile_ckdrv_tiled_x1_ckn_p
- uctile_ckdrv_tiled_x1_p: -49.6 % (predicted 0.2213 fF, extracted 0.4386 fF), pending key study:wiring:uctile_ckdrv_tiled_x1_p
- uctile_ckdrv_tiled_x2_ckn_p: -49.6 % (predicted 0.2213 fF, extracted 0.4386 fF), pending key study:wiring:uctile_ckdrv_tiled_x2_ckn_p
- uctile_pdev_tiled: -48.9 % (predicted 0.9845 fF, extracted 1.9255 fF), pending key study:wiring:uctile_pdev_tiled
- uctile_ckdrv_tiled_x2_p: -48.4 % (predicted 0.4757 fF, extracted 0.9219 fF), pending key study:wiring:uctile_ckdrv_tiled_x2_p
- uctile_ckdrv_finger_x1_ckn_n: -48.0 % (predicted 0.1076 fF, extracted 0.2070 fF), pending key study:wiring:uctile_ckdrv_finger_x1_ckn_n
- uctile_ckdrv_tiled_x1_ckn_n: -48.0 % (predicted 0.1076 fF, extracted 0.2070 fF), pending key study:wiring:uctile_ckdrv_tiled_x1_ckn_n
- uctile_ndev_tiled: -34.9 % (predicted 0.6818 fF, extracted 1.0472 fF), pending key study:wiring:uctile_ndev_tiled
- uctile_ckdrv_tiled_x2_n: -32.5 % (predicted 0.6684 fF, extracted 0.9908 fF), pending key study:wiring:uctile_ckdrv_tiled_x2_n
- uctile_ckdrv_tiled_x1_n: -27.8 % (predicted 0.4185 fF, extracted 0.5794 fF), pending key study:wiring:uctile_ckdrv_tiled_x1_n
- uctile_ckdrv_tiled_x2_ckn_n: -27.8 % (predicted 0.4185 fF, extracted 0.5794 fF), pending key study:wiring:uctile_ckdrv_tiled_x2_ckn_n

## Styles compared

For the same W and d, the finger and tiled NMOS have extracted drain areas of 0.7296 and 0.7296 um2, and drain perimeters of 5.36 and 6.88 um. The PMOS pair has 1.5200 and 1.5200 um2, and 11.04 and 14.08 um. A rectangular unit puts each drain strip between two fingers, as the finger style does, so the drain area depends only on W, d and c, and the tiled style adds the strip ends of its extra fingers to the perimeter. With the wiring on the drain net, the drain carries 3.90 fF in the tiled NMOS against 3.33 fF in the finger NMOS, and 6.46 against 5.68 fF for the PMOS, at the typ corner.

The last-stage devices of the clock drivers compare as follows, with the drain capacitance of the devices alone and with the drain wiring at the typ corner (fF).

| cell | type | W (um) | style | units | AD (um2) | PD (um) | devices | with wiring |
|---|---|---|---|---|---|---|---|---|
| uctile_ckdrv_finger_x1_n | NMOS | 1.2 | finger | 1 | 0.2280 | 1.96 | 0.783 | 1.091 |
| uctile_ckdrv_finger_x1_p | PMOS | 1.8 | finger | 1 | 0.3420 | 2.56 | 0.878 | 1.274 |
| uctile_ckdrv_finger_x1_ckn_n | NMOS | 0.6 | finger | 1 | 0.1140 | 1.36 | 0.400 | 0.687 |
| uctile_ckdrv_finger_x1_ckn_p | PMOS | 0.9 | finger | 1 | 0.1710 | 1.66 | 0.449 | 0.728 |
| uctile_ckdrv_tiled_x1_n | NMOS | 1.2 | tiled | 2 | 0.2280 | 2.72 | 0.801 | 1.592 |
| uctile_ckdrv_tiled_x1_p | PMOS | 1.8 | tiled | 2 | 0.3420 | 3.32 | 0.897 | 1.470 |
| uctile_ckdrv_tiled_x1_ckn_n | NMOS | 0.6 | tiled | 1 | 0.1140 | 1.36 | 0.400 | 0.687 |
| uctile_ckdrv_tiled_x1_ckn_p | PMOS | 0.9 | tiled | 1 | 0.1710 | 1.66 | 0.449 | 0.728 |
| uctile_ckdrv_finger_x2_n | NMOS | 2.4 | finger | 2 | 0.4560 | 3.92 | 1.565 | 2.197 |
| uctile_ckdrv_finger_x2_p | PMOS | 3.6 | finger | 2 | 0.6840 | 5.12 | 1.755 | 2.564 |
| uctile_ckdrv_finger_x2_ckn_n | NMOS | 1.2 | finger | 1 | 0.2280 | 1.96 | 0.783 | 1.091 |
| uctile_ckdrv_finger_x2_ckn_p | PMOS | 1.8 | finger | 1 | 0.3420 | 2.56 | 0.878 | 1.274 |
| uctile_ckdrv_tiled_x2_n | NMOS | 2.4 | tiled | 4 | 0.4560 | 5.44 | 1.601 | 2.975 |
| uctile_ckdrv_tiled_x2_p | PMOS | 3.6 | tiled | 4 | 0.6840 | 6.64 | 1.794 | 2.996 |
| uctile_ckdrv_tiled_x2_ckn_n | NMOS | 1.2 | tiled | 2 | 0.2280 | 2.72 | 0.801 | 1.592 |
| uctile_ckdrv_tiled_x2_ckn_p | PMOS | 1.8 | tiled | 2 | 0.3420 | 3.32 | 0.897 | 1.470 |
