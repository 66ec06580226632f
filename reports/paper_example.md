# Papers' example, W/L = 800/0.8 um at d = 5 um

Made by `tclsh study/paper_example.tcl` from the project root at commit 0735a1c.

This report recomputes the example of section III-C of "Area-Efficient Layout Design for CMOS Output Transistors" with its eq. (1) (octagon type) and eq. (A.1) (finger type) and sets the result beside the published areas of 8676 and 10842 um2. It is a comparison only and has no pass mark.

## Inputs

| symbol | value (um) | where the paper gives it |
|---|---|---|
| W, L | 800, 0.8 | section III-C |
| d | 5 | section III-C, Table IV |
| S | 1 | section III-C, Table IV |
| S1 | 10.3 | section III-C |
| S2 | 6 (finger type only) | section III-C |
| w, finger type | 25 to 50 | Table IV, Appendix |
| c, octagon type | 2 | section III-A (drain contact of the Fig. 8 layout), assumed for the example |
| c, finger type | 0.6, 0.8, 1.0, 2.0 | not given, assumed range |

## Compute the octagon type, eq. (1)

The cell width from d and c is w = 39.76 um, so W/w = 20.12 cells. Eq. (2) gives the drain area.

| cells | M x N | drawn W (um) | drain area (um2) | area (um2) | published (um2) | ours / published |
|---|---|---|---|---|---|---|
| 21 (rounded up) | 3 x 7 | 835.1 | 2505 | 8749 | 8676 | 1.008 |
| 20 (rounded down) | 4 x 5 | 795.3 | 2386 | 8184 | 8676 | 0.943 |

## Finger type, eq. (A.1)

N is the finger count of least area. The first group keeps w within the width rule of Table IV, the second drops the rule, which leaves the optimum of eq. (A.7). Drain area is eq. (A.2) and does not depend on N.

| c (um) | N | w (um) | area (um2) | ours / 10842 | N, no rule | w (um) | area (um2) | ours / 10842 | drain area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 16 | 50.0 | 11481 | 1.059 | 8 | 100.0 | 10581 | 0.976 | 4240 |
| 0.8 | 16 | 50.0 | 11746 | 1.083 | 8 | 100.0 | 10794 | 0.996 | 4320 |
| 1.0 | 16 | 50.0 | 12010 | 1.108 | 8 | 100.0 | 11006 | 1.015 | 4400 |
| 2.0 | 16 | 50.0 | 13332 | 1.230 | 8 | 100.0 | 12067 | 1.113 | 4800 |

## Result

With the width rule, the finger-type area is 1.059 to 1.230 of the published figure over the assumed contact range, and 0.976 to 1.113 without it. The octagon-type area is 0.943 to 1.008 of its published figure over the two cell counts. The octagon area with the cell count rounded up is 0.656 to 0.762 of the finger area (width rule kept), against 0.800 in the paper.

## Assumptions

- The paper gives no rule for M and N. The array of least eq. (1) area that holds the cell count is used, with W/w rounded up (drawn W at least 800 um) and, for comparison, rounded down.
- The octagon contact is the 2 um drain contact that section III-A gives for the Fig. 8 layout, whose d and S equal the example's.
- The paper gives no square contact size for the finger type, so c is swept over the range above.
- Eq. (A.1) is used as printed, with L + d + S + c per finger.
