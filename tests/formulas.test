# Unit-device formula tests

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. magic formulas.tcl]
namespace import ::uctile::formulas::*

# Compare numbers to a relative 1e-9
proc closeMatch {expected actual} {
    if {![string is double -strict $actual]} {
        return 0
    }
    expr {abs($actual - $expected) <= 1e-9 * max(abs($expected), 1e-300)}
}
customMatch close closeMatch

# Compare each expected key of a dict to a relative 1e-9
proc closeDictMatch {expected actual} {
    if {[catch {dict size $actual}]} {
        return 0
    }
    dict for {key value} $expected {
        if {![dict exists $actual $key] || ![closeMatch $value [dict get $actual $key]]} {
            return 0
        }
    }
    return 1
}
customMatch closeDict closeDictMatch

# Rectangular unit against a hand calculation
puts "formulas.test: rectangular unit"

test finger-width-1 {two units share W in four fingers} -body {
    finger_width 4 2
} -match close -result [expr {4.0 / (2 * 2)}]

test drain-area-finger {finger case W 4, two units, d 0.11} -body {
    drain_area 4 0.11
} -match close -result [expr {2 * (2 * 0.11 + 0.16) * 1.0}]

test drain-perimeter-finger {finger case W 4, two units, d 0.11} -body {
    drain_perimeter 4 [finger_width 4 2] 0.11
} -match close -result [expr {2 * 2 * (1.0 + 2 * 0.11 + 0.16)}]

test drain-area-tiled {tiled case W 4, four units, d 0.11} -body {
    drain_area 4 0.11
} -match close -result [expr {4 * (2 * 0.11 + 0.16) * 0.5}]

test drain-perimeter-tiled {tiled case W 4, four units, d 0.11} -body {
    drain_perimeter 4 [finger_width 4 4] 0.11
} -match close -result [expr {4 * 2 * (0.5 + 2 * 0.11 + 0.16)}]

test drain-area-contact {an explicit c replaces the kit contact} -body {
    drain_area 4 0.11 0.2
} -match close -result [expr {2 * (2 * 0.11 + 0.2) * 1.0}]

# Paper forms against a hand calculation at d 5, c 2
puts "formulas.test: paper forms"

test octagon-width {perimeter of an octagon with inradius d + c/2} -body {
    paper_octagon_width 5 2
} -match close -result [expr {8 * 2 * 6.0 * tan(acos(-1) / 8)}]

test octagon-area {eq. 1 with a 7 x 3 array, pitch 12 + 1.6 + 2} -body {
    paper_octagon_area 0.8 5 1 2 10.3 3 7
} -match close -result [expr {(15.6 * 7 + 2 * 10.3) * (15.6 * 3 + 2 * 10.3)}]

test octagon-area-symmetric {eq. 1 is the same with M and N swapped} -body {
    paper_octagon_area 0.8 5 1 2 10.3 7 3
} -match close -result [expr {(15.6 * 7 + 2 * 10.3) * (15.6 * 3 + 2 * 10.3)}]

test octagon-drain-area {eq. 2 is 21 octagons of inradius 6} -body {
    paper_octagon_drain_area 5 2 3 7
} -match close -result [expr {21 * 8 * 6.0 * 6.0 * tan(acos(-1) / 8)}]

test finger-area {A.1 with 16 fingers of 50 um} -body {
    paper_finger_area 0.8 800 50 5 1 0.8 10.3 6
} -match close -result [expr {((0.8 + 5 + 1 + 0.8) * 16 + 2 * 10.3) * (50 + 2 * (10.3 + 6))}]

# Least-area choices, with the best candidate in different places
puts "formulas.test: least-area choices"

test finger-count-low {A.7 gives 8.2, below the 16 to 32 allowed} -body {
    paper_finger_count 0.8 800 5 1 0.8 10.3 6 25 50
} -result 16

test finger-count-high {A.7 gives 8.2, above the 2 to 4 allowed} -body {
    paper_finger_count 0.8 800 5 1 0.8 10.3 6 200 400
} -result 4

test finger-count-free {A.7 gives 8.2 when any width is allowed} -body {
    paper_finger_count 0.8 800 5 1 0.8 10.3 6 1 800
} -result 8

test octagon-array-20 {4 x 5 is the last candidate and the least} -body {
    paper_octagon_array 20 0.8 5 1 2 10.3
} -result {4 5}

test octagon-array-21 {3 x 7 beats 4 x 6 and 5 x 5} -body {
    paper_octagon_array 21 0.8 5 1 2 10.3
} -result {3 7}

# Drawn cell against a hand calculation, L 0.13 throughout
puts "formulas.test: cell size and prediction"

# Finger NMOS, W 3.84, two units:
#   w      = 3.84 / 4 = 0.96
#   Activ  = 4 x (0.13 + 2 x 0.11 + 0.16) + 0.16 + 2 x 0.07 = 2.04 + 0.30 = 2.34
#   width  = 0.48 x ceil((2.34 + 2 x 0.11) / 0.48) = 0.48 x ceil(5.33) = 2.88
#   height = 0.22 + 0.48 + 0.96 + 0.37 = 2.03
#   area   = 2.88 x 2.03 = 5.8464
#   AD     = 3.84 x (0.11 + 0.08) = 0.7296
#   PD     = 3.84 + 4 x (2 x 0.11 + 0.16) = 5.36
test cell-size-nmos-finger {finger NMOS, W 3.84, two units} -body {
    cell_size nmos 3.84 0.13 2 0.11 finger
} -match closeDict -result {width_um 2.88 height_um 2.03}

test predict-nmos-finger {finger NMOS, W 3.84, two units} -body {
    predict nmos 3.84 0.13 2 0.11 finger
} -match closeDict -result {area_um2 5.8464 ad_um2 0.7296 pd_um 5.36}

# Tiled NMOS, W 3.84, four units in bands of 2 and 2:
#   w      = 3.84 / 8 = 0.48
#   Activ  = 2.34 and core 2.88, as for the finger case
#   width  = 2.88 + 2 x 0.48 = 3.84
#   height = 2 x (0.48 + 0.48 + 0.44) = 2.80
#   area   = 3.84 x 2.80 = 10.752
#   AD     = 0.7296, as for the finger case
#   PD     = 3.84 + 8 x 0.38 = 6.88
test cell-size-nmos-tiled {tiled NMOS, W 3.84, four units} -body {
    cell_size nmos 3.84 0.13 4 0.11 tiled
} -match closeDict -result {width_um 3.84 height_um 2.80}

test predict-nmos-tiled {tiled NMOS, W 3.84, four units} -body {
    predict nmos 3.84 0.13 4 0.11 tiled
} -match closeDict -result {area_um2 10.752 ad_um2 0.7296 pd_um 6.88}

# Tiled NMOS, W 4.8, five units in bands of 3 and 2:
#   w      = 4.8 / 10 = 0.48
#   Activ  = 6 x 0.51 + 0.30 = 3.36, from the upper band of 3
#   width  = 0.48 x ceil((3.36 + 0.22) / 0.48) + 2 x 0.48 = 0.48 x 8 + 0.96 = 4.80
#   height = 2 x (0.48 + 0.48 + 0.44) = 2.80
test cell-size-nmos-odd {the wider band of an odd tiled NMOS sets the width} -body {
    cell_size nmos 4.8 0.13 5 0.11 tiled
} -match closeDict -result {width_um 4.80 height_um 2.80}

# Tiled PMOS, W 8.0, eight units in one band:
#   w      = 8.0 / 16 = 0.50
#   Activ  = 16 x 0.51 + 0.30 = 8.46
#   width  = 0.48 x ceil((8.46 + 0.22) / 0.48) + 2 x 0.24 = 0.48 x 19 + 0.48 = 9.60
#   height = 0.39 + 0.48 + 0.50 + 0.37 = 1.74
#   area   = 9.60 x 1.74 = 16.704
#   AD     = 8.0 x 0.19 = 1.52
#   PD     = 8.0 + 16 x 0.38 = 14.08
test cell-size-pmos-tiled {tiled PMOS, W 8.0, eight units} -body {
    cell_size pmos 8.0 0.13 8 0.11 tiled
} -match closeDict -result {width_um 9.60 height_um 1.74}

test predict-pmos-tiled {tiled PMOS, W 8.0, eight units} -body {
    predict pmos 8.0 0.13 8 0.11 tiled
} -match closeDict -result {area_um2 16.704 ad_um2 1.52 pd_um 14.08}

# Finger NMOS, W 1.92, one unit, at d 0.205 and 0.21:
#   Activ = 2 x (0.13 + 0.41 + 0.16) + 0.30 = 1.70, and 1.70 + 0.22 = 1.92 fills 4 sites
#   Activ = 2 x (0.13 + 0.42 + 0.16) + 0.30 = 1.72, and 1.72 + 0.22 = 1.94 needs 5 sites
test site-exact {Activ and margins filling 4 sites exactly stay at 4} -body {
    cell_size nmos 1.92 0.13 1 0.205 finger
} -match closeDict -result {width_um 1.92 height_um 2.03}

test site-over {0.02 um more takes a fifth site} -body {
    cell_size nmos 1.92 0.13 1 0.21 finger
} -match closeDict -result {width_um 2.40 height_um 2.03}

# Split units into bands
test bands-odd {five tiled NMOS units put the larger half above the rail} -body {
    ::uctile::formulas::bands nmos 5 tiled
} -result {3 2}

test bands-even {four tiled NMOS units split evenly} -body {
    ::uctile::formulas::bands nmos 4 tiled
} -result {2 2}

test bands-one {one tiled NMOS unit stays in one band} -body {
    ::uctile::formulas::bands nmos 1 tiled
} -result {1}

test bands-pmos {tiled PMOS units stay in one band} -body {
    ::uctile::formulas::bands pmos 5 tiled
} -result {5}

test bands-finger {finger NMOS units stay in one band} -body {
    ::uctile::formulas::bands nmos 5 finger
} -result {5}

# Refusals, and the value at each limit
puts "formulas.test: refusals"

test units-0 {no units} -body {
    finger_width 4 0
} -returnCodes error -match glob -result {*units must be a whole number*}

test units-1 {one unit is accepted} -body {
    finger_width 4 1
} -match close -result 2.0

test units-fraction {a fractional unit count} -body {
    finger_width 4 1.5
} -returnCodes error -match glob -result {*units must be a whole number*}

test d-negative {d just below 0} -body {
    drain_area 4 -0.001
} -returnCodes error -match glob -result {*d must not be negative*}

test d-zero {d of 0 is accepted} -body {
    drain_area 4 0
} -match close -result [expr {4 * 0.16 / 2}]

test w-zero {W of 0} -body {
    drain_area 0 0.11
} -returnCodes error -match glob -result {*W must be greater than 0*}

test w-text {W not a number} -body {
    drain_area abc 0.11
} -returnCodes error -match glob -result {*W must be a finite decimal number*}

test w-unit {W with a unit suffix} -body {
    drain_area 4um 0.11
} -returnCodes error -match glob -result {*W must be a finite decimal number*}

test w-empty {W empty} -body {
    finger_width {} 2
} -returnCodes error -match glob -result {*W must be a finite decimal number*}

test w-infinite {W infinite} -body {
    drain_area Inf 0.11
} -returnCodes error -match glob -result {*W must be a finite decimal number*}

test argument-missing {d missing} -body {
    drain_area 4
} -returnCodes error -match glob -result {wrong # args*}

test contact-zero {c of 0} -body {
    drain_area 4 0.11 0
} -returnCodes error -match glob -result {*c must be greater than 0*}

test fingers-odd {W/w of 3 leaves a drain strip with one finger} -body {
    drain_perimeter 4 [expr {4.0 / 3}] 0.11
} -returnCodes error -match glob -result {*even number of fingers*}

test fingers-fraction {W/w of 4.44} -body {
    drain_perimeter 4 0.9 0.11
} -returnCodes error -match glob -result {*whole number of fingers*}

test finger-area-fraction {A.1 with W/w of 24.2} -body {
    paper_finger_area 0.8 800 33 5 1 0.8 10.3 6
} -returnCodes error -match glob -result {*whole number of fingers*}

test finger-count-none {no whole count gives w from 62 to 64} -body {
    paper_finger_count 0.8 800 5 1 0.8 10.3 6 62 64
} -returnCodes error -match glob -result {*no whole finger count*}

test octagon-m-0 {an array with no column} -body {
    paper_octagon_area 0.8 5 1 2 10.3 0 7
} -returnCodes error -match glob -result {*M must be a whole number*}

test octagon-m-1 {a single cell is accepted} -body {
    paper_octagon_area 0.8 5 1 2 10.3 1 1
} -match close -result [expr {(15.6 + 2 * 10.3) ** 2}]

test octagon-cells-0 {an array of no cells} -body {
    paper_octagon_array 0 0.8 5 1 2 10.3
} -returnCodes error -match glob -result {*cells must be a whole number*}

test cell-size-units-0 {a cell of no units} -body {
    cell_size nmos 3.84 0.13 0 0.11 finger
} -returnCodes error -match glob -result {cell_size: units must be a whole number*}

test predict-units-0 {a prediction for no units} -body {
    predict nmos 3.84 0.13 0 0.11 tiled
} -returnCodes error -match glob -result {*units must be a whole number*}

# One unit, tiled: w 0.96, one band, Activ 2 x 0.51 + 0.30 = 1.32,
# width 0.48 x ceil(1.54 / 0.48) = 1.92, height 2.03, area 3.8976,
# AD 1.92 x 0.19 = 0.3648, PD 1.92 + 2 x 0.38 = 2.68
test cell-size-units-1 {one unit is accepted and needs no crossing} -body {
    cell_size nmos 1.92 0.13 1 0.11 tiled
} -match closeDict -result {width_um 1.92 height_um 2.03}

test predict-units-1 {one unit is accepted} -body {
    predict nmos 1.92 0.13 1 0.11 tiled
} -match closeDict -result {area_um2 3.8976 ad_um2 0.3648 pd_um 2.68}

test cell-size-type {a device type that is not drawn} -body {
    cell_size nfet 3.84 0.13 2 0.11 finger
} -returnCodes error -match glob -result {cell_size: unknown type or style 'nfet'*}

test predict-type {a prediction for a device type that is not drawn} -body {
    predict nfet 3.84 0.13 2 0.11 finger
} -returnCodes error -match glob -result {*unknown type or style 'nfet'*}

test cell-size-style {the octagon style, which Gat.f rules out} -body {
    cell_size nmos 3.84 0.13 2 0.11 octagon
} -returnCodes error -match glob -result {cell_size: unknown type or style*'octagon'}

test predict-style {a prediction for the octagon style} -body {
    predict pmos 3.84 0.13 2 0.11 octagon
} -returnCodes error -match glob -result {*unknown type or style*'octagon'}

test cell-size-w-text {W not a number} -body {
    cell_size nmos abc 0.13 2 0.11 finger
} -returnCodes error -match glob -result {cell_size: W must be a finite decimal number*}

test predict-w-text {W not a number in a prediction} -body {
    predict nmos abc 0.13 2 0.11 tiled
} -returnCodes error -match glob -result {*W must be a finite decimal number*}

# Numbers that Tcl would read as another number
test predict-w-overflow {W of 1e400, which Tcl reads as Inf} -body {
    predict nmos 1e400 0.13 2 0.11 finger
} -returnCodes error -result {cell_size: W must be a finite decimal number, got "1e400", which overflows to Inf}

test predict-d-overflow {d of 1e400} -body {
    predict nmos 3.84 0.13 2 1e400 finger
} -returnCodes error -result {cell_size: d must be a finite decimal number, got "1e400", which overflows to Inf}

test drain-area-largest-w {W of the largest double is accepted} -body {
    drain_area 1.7976931348623157e308 0
} -match close -result [expr {1.7976931348623157e308 * 0.08}]

test units-octal {a unit count of 010, which Tcl reads as 8} -body {
    finger_width 4 010
} -returnCodes error -result {finger_width: units must be a whole number of at least 1, got "010", whose leading zero Tcl reads as octal}

test units-hexadecimal {a unit count of 0x2, which Tcl reads as 2} -body {
    finger_width 4 0x2
} -returnCodes error -result {finger_width: units must be a whole number of at least 1, got "0x2"}

test predict-units-octal {a prediction for 010 units} -body {
    predict nmos 3.84 0.13 010 0.11 tiled
} -returnCodes error -result {cell_size: units must be a whole number of at least 1, got "010", whose leading zero Tcl reads as octal}

test predict-units-hexadecimal {a prediction for 0x2 units} -body {
    predict nmos 3.84 0.13 0x2 0.11 tiled
} -returnCodes error -result {cell_size: units must be a whole number of at least 1, got "0x2"}

test units-ten {a unit count of 10 is read as ten} -body {
    finger_width 4 10
} -match close -result 0.2

test octagon-cells-octal {an array of 010 cells} -body {
    paper_octagon_array 010 0.8 5 1 2 10.3
} -returnCodes error -result {paper_octagon_array: cells must be a whole number of at least 1, got "010", whose leading zero Tcl reads as octal}

test fingers-one {W/w of 1 leaves the drain strip with one finger} -body {
    drain_perimeter 0.96 0.96 0.11
} -returnCodes error -match glob -result {*even number of fingers, got 1}

test fingers-two {W/w of 2, the least even count, is accepted} -body {
    drain_perimeter 1.92 0.96 0.11
} -match close -result [expr {1.92 + 2 * (2 * 0.11 + 0.16)}]

puts "formulas.test: drain capacitance"

# A junction with no grading is linear, so its average is C0
test formulas-9.1 {junction_average of an ungraded junction is C0} -body {
    format %.6f [junction_average 1.0 0.7 0.0 1.2]
} -result 1.000000

# P = 0.5: C0 VBI / (0.5 V) (sqrt(1 + V/VBI) - 1) = 1 x 0.8 / 0.6 x (sqrt(2.5) - 1) = 0.774852
test formulas-9.2 {junction_average against a hand calculation at P = 0.5} -body {
    format %.6f [junction_average 1.0 0.8 0.5 1.2]
} -result 0.774852

test formulas-9.3 {a grading of 1 is refused, one just under is accepted} -body {
    list [catch {junction_average 1.0 0.7 1.0 1.2}] [catch {junction_average 1.0 0.7 0.99 1.2}]
} -result {1 0}

test formulas-9.4 {a garbled capacitance is refused} -body {
    junction_average abc 0.7 0.3 1.2
} -returnCodes error -match glob -result {*must be a finite decimal number*}

# 3.84 x 0.5 + 0.73 x 0.8 + (5.36 - 3.84) x 0.02 = 1.92 + 0.584 + 0.0304 = 2.5344
test formulas-9.5 {drain_cap sums its three terms, the last over PD less W} -body {
    set terms [drain_cap 3.84 0.73 5.36 {width_ff_per_um 0.5 area_ff_per_um2 0.8 perimeter_ff_per_um 0.02}]
    lmap key {width_ff area_ff perimeter_ff total_ff} {format %.4f [dict get $terms $key]}
} -result {1.9200 0.5840 0.0304 2.5344}

test formulas-9.7 {drain_cap refuses a PD under W, and takes PD equal to W} -body {
    set coefficients {width_ff_per_um 0.5 area_ff_per_um2 0.8 perimeter_ff_per_um 0.02}
    list [catch {drain_cap 3.84 0.73 3.83 $coefficients}] [dict get [drain_cap 3.84 0.73 3.84 $coefficients] perimeter_ff]
} -result {1 0.0}

test formulas-9.6 {drain_cap fails without a coefficient} -body {
    drain_cap 3.84 0.73 5.36 {width_ff_per_um 0.5 area_ff_per_um2 0.8}
} -returnCodes error -match glob -result {*perimeter_ff_per_um*}

test formulas-9.8 {drain_cap refuses an overflowing coefficient} -body {
    drain_cap 3.84 0.73 5.36 {width_ff_per_um 0.5 area_ff_per_um2 1e400 perimeter_ff_per_um 0.02}
} -returnCodes error -result {drain_cap: area_ff_per_um2 must be a finite decimal number, got "1e400", which overflows to Inf}

test formulas-9.9 {drain_cap refuses a garbled list of coefficients} -body {
    drain_cap 3.84 0.73 5.36 {width_ff_per_um 0.5 area_ff_per_um2}
} -returnCodes error -result {drain_cap: the coefficients have no width_ff_per_um}

cleanupTests
