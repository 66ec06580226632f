# Latch form of the bit slice

Four flip-flop forms are simulated here as schematics with the kit's models and no parasitics, so the figures rank the forms and do not sign off a layout. The two-phase form is the C2MOS slice that the library had before (`study/uctile_dff_two_phase.cdl`), clocked by ideal complementary phases. The two compressed forms follow the method of Kawai et al., "A Fully Static Topologically-Compressed 21-Transistor Flip-Flop With 75% Power Saving" (IEEE Journal of Solid-State Circuits, 2014): logically equivalent transistors of a single-phase master and slave are merged. They are derived here and are not transcribed from the paper's schematic. Their master drives a gated clock G = !(CK & MB), which moves with CK while the master holds a 0. The shared form (`study/uctile_dff_shared.cdl`) merges the clock NMOS of the master and the slave into one device, which ties the slave node to the master node through two NMOS whenever the master holds a 1. The split form (`cells/uctile_dff.cdl`) keeps them apart. The conditioned-clock form (`study/uctile_dff_conditioned.cdl`) gates its clock with the data, G = !(CK & MB & (D | Q)), so that no node moves with CK while D equals Q. Its G falls only after D rises, so a D that rises while CK is high races G to the master.

Made by `tclsh study/latch_forms.tcl` from the project root at commit 489d0a6.

| form | devices | clocked devices |
|---|---|---|
| two-phase | 24 | 8 |
| compressed-shared | 19 | 3 |
| compressed-split | 20 | 4 |
| conditioned-clock | 26 | 4 |

## Function and mismatch

The function run captures every data transition, with D taking the other value halfway through each high phase, then stops the clock high for 1000 ns and low for 1000 ns while D moves three times in each stop. Q is checked 23 times and must lie within 10 % of its rail each time. The same run is repeated with the kit's mismatch models for 30 fixed seeds (1 to 30) at every corner. A form passes only if every run and every sample works. Edges are 20 to 80 % times of CK, and D has 20 ps edges.

| form | corner | function, 20 ps | function, 150 ps | samples working, 20 ps | samples working, 150 ps |
|---|---|---|---|---|---|
| two-phase | typ_1p20V_25C | works | works | 30 of 30 | 30 of 30 |
| compressed-shared | typ_1p20V_25C | fails (11 checks) | fails (11 checks) | 0 of 30 | 0 of 30 |
| compressed-split | typ_1p20V_25C | works | works | 30 of 30 | 30 of 30 |
| conditioned-clock | typ_1p20V_25C | fails (6 checks) | fails (6 checks) | 0 of 30 | 0 of 30 |
| two-phase | slow_1p08V_125C | works | works | 30 of 30 | 30 of 30 |
| compressed-shared | slow_1p08V_125C | fails (11 checks) | fails (11 checks) | 0 of 30 | 0 of 30 |
| compressed-split | slow_1p08V_125C | works | works | 30 of 30 | 30 of 30 |
| conditioned-clock | slow_1p08V_125C | fails (6 checks) | fails (6 checks) | 0 of 30 | 0 of 30 |
| two-phase | fast_1p32V_m40C | works | works | 30 of 30 | 30 of 30 |
| compressed-shared | fast_1p32V_m40C | fails (6 checks) | fails (6 checks) | 0 of 30 | 0 of 30 |
| compressed-split | fast_1p32V_m40C | works | works | 30 of 30 | 30 of 30 |
| conditioned-clock | fast_1p32V_m40C | fails (6 checks) | fails (6 checks) | 0 of 30 | 0 of 30 |
| two-phase | fs_1p08V_125C | works | works | 30 of 30 | 30 of 30 |
| compressed-shared | fs_1p08V_125C | fails (11 checks) | fails (11 checks) | 0 of 30 | 0 of 30 |
| compressed-split | fs_1p08V_125C | works | works | 30 of 30 | 30 of 30 |
| conditioned-clock | fs_1p08V_125C | fails (6 checks) | fails (6 checks) | 0 of 30 | 0 of 30 |
| two-phase | sf_1p08V_125C | works | works | 30 of 30 | 30 of 30 |
| compressed-shared | sf_1p08V_125C | fails (6 checks) | fails (6 checks) | 9 of 30 | 9 of 30 |
| compressed-split | sf_1p08V_125C | works | works | 30 of 30 | 30 of 30 |
| conditioned-clock | sf_1p08V_125C | fails (6 checks) | fails (6 checks) | 0 of 30 | 0 of 30 |

## Clock load, energy and timing

The clock pin capacitance is the charge that each clock source gives over its rising edge with D held high, divided by VDD. The single-phase forms move no node with CK while they hold a 1, so for them this is the charge of the clocked devices alone. The energy per cycle is VDD times the charge from the supply and from every clock source, over four cycles after two to settle, with D held low, held high, or toggling once a cycle. CK to Q runs from the leading clock's 50 % point to Q's, with 5 fF on Q. Setup and hold are 10 % push-out points found as the characteriser finds them, with 20 ps D edges and 4 fF on Q; 'none' means that the search stopped because Q never took the value.

| form | corner | CK edge (ps) | clock pins (fF) | held 0 (fJ) | held 1 (fJ) | toggling (fJ) | CK to Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| two-phase | typ_1p20V_25C | 20 | CKP 0.77, CKN 0.77 | 2.21 | 2.22 | 16.36 | 135 / 168 | 190 / 130 | -100 / -70 |
| two-phase | typ_1p20V_25C | 150 | CKP 0.77, CKN 0.77 | 2.21 | 2.22 | 16.27 | 181 / 217 | 220 / 170 | -170 / -120 |
| compressed-shared | typ_1p20V_25C | 20 | CK 0.66 | 5.87 | 0.95 | 30.93 | none / none | none / none | none / none |
| compressed-shared | typ_1p20V_25C | 150 | CK 0.66 | 5.77 | 0.95 | 29.54 | none / none | none / none | none / none |
| compressed-split | typ_1p20V_25C | 20 | CK 0.92 | 5.95 | 1.33 | 16.12 | 152 / 176 | 100 / 240 | 10 / -110 |
| compressed-split | typ_1p20V_25C | 150 | CK 0.92 | 5.87 | 1.33 | 15.99 | 196 / 221 | 70 / 270 | 40 / -150 |
| conditioned-clock | typ_1p20V_25C | 20 | CK 0.92 | 1.31 | 1.33 | 18.37 | 164 / 225 | none / 220 | 60 / none |
| conditioned-clock | typ_1p20V_25C | 150 | CK 0.92 | 1.32 | 1.34 | 18.28 | 208 / 268 | none / 240 | 100 / none |
| two-phase | slow_1p08V_125C | 20 | CKP 0.73, CKN 0.73 | 1.72 | 1.72 | 12.99 | 220 / 288 | 320 / 220 | -165 / -105 |
| two-phase | slow_1p08V_125C | 150 | CKP 0.73, CKN 0.73 | 1.72 | 1.72 | 12.94 | 273 / 342 | 360 / 240 | -240 / -165 |
| compressed-shared | slow_1p08V_125C | 20 | CK 0.61 | 4.63 | 0.72 | 14.62 | none / none | none / none | none / none |
| compressed-shared | slow_1p08V_125C | 150 | CK 0.62 | 4.55 | 0.72 | 13.85 | none / none | none / none | none / none |
| compressed-split | slow_1p08V_125C | 20 | CK 0.86 | 4.68 | 1.01 | 12.82 | 247 / 289 | 160 / 420 | 15 / -195 |
| compressed-split | slow_1p08V_125C | 150 | CK 0.86 | 4.61 | 1.01 | 12.74 | 299 / 344 | 120 / 440 | 60 / -225 |
| conditioned-clock | slow_1p08V_125C | 20 | CK 0.86 | 0.99 | 1.01 | 14.54 | 266 / 369 | none / 380 | 90 / none |
| conditioned-clock | slow_1p08V_125C | 150 | CK 0.86 | 1.00 | 1.01 | 14.49 | 318 / 421 | none / 380 | 135 / none |
| two-phase | fast_1p32V_m40C | 20 | CKP 0.80, CKN 0.80 | 2.80 | 2.81 | 20.43 | 90 / 108 | 120 / 90 | -75 / -52 |
| two-phase | fast_1p32V_m40C | 150 | CKP 0.80, CKN 0.80 | 2.80 | 2.81 | 20.61 | 126 / 151 | 158 / 120 | -128 / -82 |
| compressed-shared | fast_1p32V_m40C | 20 | CK 0.71 | 7.38 | 1.24 | 45.51 | -638 / 118 | none / none | 8 / none |
| compressed-shared | fast_1p32V_m40C | 150 | CK 0.71 | 7.64 | 1.24 | 45.52 | -640 / 150 | none / none | 22 / none |
| compressed-split | fast_1p32V_m40C | 20 | CK 0.99 | 7.51 | 1.73 | 20.05 | 101 / 117 | 60 / 158 | 8 / -75 |
| compressed-split | fast_1p32V_m40C | 150 | CK 0.99 | 7.81 | 1.73 | 20.15 | 132 / 148 | 45 / 180 | 15 / -112 |
| conditioned-clock | fast_1p32V_m40C | 20 | CK 0.99 | 1.71 | 1.73 | 22.91 | 109 / 151 | none / 135 | 45 / none |
| conditioned-clock | fast_1p32V_m40C | 150 | CK 0.99 | 1.73 | 1.74 | 22.80 | 141 / 181 | none / 158 | 68 / none |
| two-phase | fs_1p08V_125C | 20 | CKP 0.76, CKN 0.76 | 1.80 | 1.80 | 13.41 | 176 / 228 | 280 / 160 | -150 / -75 |
| two-phase | fs_1p08V_125C | 150 | CKP 0.76, CKN 0.76 | 1.80 | 1.80 | 13.39 | 217 / 280 | 300 / 200 | -225 / -120 |
| compressed-shared | fs_1p08V_125C | 20 | CK 0.65 | 4.89 | 0.78 | 17.13 | none / none | none / none | none / none |
| compressed-shared | fs_1p08V_125C | 150 | CK 0.65 | 4.82 | 0.77 | 16.29 | none / none | none / none | none / none |
| compressed-split | fs_1p08V_125C | 20 | CK 0.91 | 4.97 | 1.09 | 13.24 | 200 / 221 | 120 / 360 | 15 / -165 |
| compressed-split | fs_1p08V_125C | 150 | CK 0.91 | 4.89 | 1.08 | 13.15 | 237 / 260 | 100 / 380 | 30 / -195 |
| conditioned-clock | fs_1p08V_125C | 20 | CK 0.91 | 1.11 | 1.09 | 15.06 | 217 / 285 | none / 320 | 75 / none |
| conditioned-clock | fs_1p08V_125C | 150 | CK 0.91 | 1.09 | 1.09 | 14.99 | 254 / 321 | none / 340 | 105 / none |
| two-phase | sf_1p08V_125C | 20 | CKP 0.76, CKN 0.76 | 1.81 | 1.81 | 13.37 | 169 / 205 | 220 / 180 | -120 / -75 |
| two-phase | sf_1p08V_125C | 150 | CKP 0.76, CKN 0.76 | 1.81 | 1.81 | 13.34 | 219 / 250 | 240 / 200 | -165 / -150 |
| compressed-shared | sf_1p08V_125C | 20 | CK 0.66 | 4.82 | 0.83 | 24.09 | 122 / 236 | 780 / 600 | 15 / -45 |
| compressed-shared | sf_1p08V_125C | 150 | CK 0.66 | 4.76 | 0.81 | 23.64 | 106 / 286 | 820 / 620 | 45 / -15 |
| compressed-split | sf_1p08V_125C | 20 | CK 0.91 | 4.88 | 1.12 | 13.12 | 190 / 233 | 120 / 280 | 15 / -135 |
| compressed-split | sf_1p08V_125C | 150 | CK 0.91 | 4.82 | 1.11 | 13.05 | 238 / 283 | 80 / 300 | 45 / -165 |
| conditioned-clock | sf_1p08V_125C | 20 | CK 0.91 | 1.08 | 1.11 | 14.92 | 204 / 302 | none / 240 | 75 / none |
| conditioned-clock | sf_1p08V_125C | 150 | CK 0.91 | 1.08 | 1.10 | 14.87 | 252 / 349 | 80 / 260 | 120 / -165 |

## Choice

Forms that fail a run or a sample: compressed-shared, conditioned-clock.
Of the single-phase forms that pass, the compressed-split form draws the least energy with data held at typ (the larger of its held-low and held-high figures, 20 ps edges), so it is the form of the bit slice.
