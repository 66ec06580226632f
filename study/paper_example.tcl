# Papers' 800/0.8 example

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic formulas.tcl]
source [file join $root study report.tcl]
namespace import ::uctile::formulas::*

set command "tclsh study/paper_example.tcl"
set reportPath [file join $root reports paper_example.md]
set paperTitle "Area-Efficient Layout Design for CMOS Output Transistors"

# Set the example inputs (um)
set W 800.0
set L 0.8
set d 5.0
set S 1.0
set S1 10.3
set S2 6.0
set wmin 25
set wmax 50
set octagonContact 2
set fingerContacts {0.6 0.8 1.0 2.0}
set publishedOctagon 8676
set publishedFinger 10842

# Format areas, ratios and ranges of ratios
proc area {value} { format %.0f $value }
proc ratio {value} { format %.3f $value }
proc span {values} {
    set sorted [lsort -real $values]
    return "[ratio [lindex $sorted 0]] to [ratio [lindex $sorted end]]"
}

# Compute the octagon type, eq. (1)
puts "paper_example: octagon type, eq. (1), c = $octagonContact um"
set w [paper_octagon_width $d $octagonContact]
set cellsExact [expr {$W / $w}]
set octagonRows {}
set octagonRatios {}
foreach {label cells} [list \
        "rounded up" [expr {int(ceil($cellsExact))}] \
        "rounded down" [expr {int(floor($cellsExact))}]] {
    lassign [paper_octagon_array $cells $L $d $S $octagonContact $S1] M N
    set value [paper_octagon_area $L $d $S $octagonContact $S1 $M $N]
    set drain [paper_octagon_drain_area $d $octagonContact $M $N]
    lappend octagonRatios [expr {$value / $publishedOctagon}]
    lappend octagonRows [format "| %d (%s) | %d x %d | %.1f | %s | %s | %s | %s |" \
        $cells $label $M $N [expr {$M * $N * $w}] [area $drain] \
        [area $value] [area $publishedOctagon] [ratio [expr {$value / $publishedOctagon}]]]
    if {$label eq "rounded up"} {
        set octagonArea $value
    }
}

# Compute the finger type, eq. (A.1)
puts "paper_example: finger type, eq. (A.1), c = [join $fingerContacts {, }] um"
set fingerRows {}
set fingerRatios {}
set freeRatios {}
set areaRatios {}
foreach c $fingerContacts {
    set row "| $c"
    foreach {low high} [list $wmin $wmax 1.0 $W] {
        set N [paper_finger_count $L $W $d $S $c $S1 $S2 $low $high]
        set value [paper_finger_area $L $W [expr {$W / $N}] $d $S $c $S1 $S2]
        append row [format " | %d | %.1f | %s | %s" $N [expr {$W / $N}] \
            [area $value] [ratio [expr {$value / $publishedFinger}]]]
        if {$low == $wmin} {
            lappend fingerRatios [expr {$value / $publishedFinger}]
            lappend areaRatios [expr {$octagonArea / $value}]
            set drain [drain_area $W $d $c]
        } else {
            lappend freeRatios [expr {$value / $publishedFinger}]
        }
    }
    lappend fingerRows "$row | [area $drain] |"
}

# Compose the report
set cellsText [format %.2f $cellsExact]
set wText [format %.2f $w]
set commit [uctile::report::commit_label $root $reportPath]

set text [subst {# Papers' example, W/L = 800/0.8 um at d = 5 um

Made by `$command` from the project root at commit $commit.

This report recomputes the example of section III-C of "$paperTitle" with its eq. (1) (octagon type) and eq. (A.1) (finger type) and sets the result beside the published areas of $publishedOctagon and $publishedFinger um2. It is a comparison only and has no pass mark.

## Inputs

| symbol | value (um) | where the paper gives it |
|---|---|---|
| W, L | 800, 0.8 | section III-C |
| d | 5 | section III-C, Table IV |
| S | 1 | section III-C, Table IV |
| S1 | 10.3 | section III-C |
| S2 | 6 (finger type only) | section III-C |
| w, finger type | $wmin to $wmax | Table IV, Appendix |
| c, octagon type | $octagonContact | section III-A (drain contact of the Fig. 8 layout), assumed for the example |
| c, finger type | [join $fingerContacts ", "] | not given, assumed range |

## Compute the octagon type, eq. (1)

The cell width from d and c is w = $wText um, so W/w = $cellsText cells. Eq. (2) gives the drain area.

| cells | M x N | drawn W (um) | drain area (um2) | area (um2) | published (um2) | ours / published |
|---|---|---|---|---|---|---|
[join $octagonRows \n]

## Finger type, eq. (A.1)

N is the finger count of least area. The first group keeps w within the width rule of Table IV, the second drops the rule, which leaves the optimum of eq. (A.7). Drain area is eq. (A.2) and does not depend on N.

| c (um) | N | w (um) | area (um2) | ours / $publishedFinger | N, no rule | w (um) | area (um2) | ours / $publishedFinger | drain area (um2) |
|---|---|---|---|---|---|---|---|---|---|
[join $fingerRows \n]

## Result

With the width rule, the finger-type area is [span $fingerRatios] of the published figure over the assumed contact range, and [span $freeRatios] without it. The octagon-type area is [span $octagonRatios] of its published figure over the two cell counts. The octagon area with the cell count rounded up is [span $areaRatios] of the finger area (width rule kept), against [ratio [expr {double($publishedOctagon) / $publishedFinger}]] in the paper.

## Assumptions

- The paper gives no rule for M and N. The array of least eq. (1) area that holds the cell count is used, with W/w rounded up (drawn W at least 800 um) and, for comparison, rounded down.
- The octagon contact is the 2 um drain contact that section III-A gives for the Fig. 8 layout, whose d and S equal the example's.
- The paper gives no square contact size for the finger type, so c is swept over the range above.
- Eq. (A.1) is used as printed, with L + d + S + c per finger.
}]

# Write the report
uctile::report::write $reportPath $text

puts $text
puts "paper_example: wrote [file join reports [file tail $reportPath]]"
