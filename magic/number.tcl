# Number reader

namespace eval uctile {}

# Read a number given by a user, a file or the environment, and return it
# as a double, or as an integer for a count or a whole number. The kind is
# finite, positive, nonnegative, count (a whole number of at least 1) or
# whole (a whole number of at least 0). The text must be a plain decimal:
# Tcl itself would read 010 as octal 8, 0x2 as hexadecimal, 1e400 as Inf
# and 1e-400 as 0, so each of these is refused with the name it was given.
proc uctile::number {caller name value {kind finite}} {
    set who "$caller: $name"
    if {$kind ni {finite positive nonnegative count whole}} {
        error "number: unknown kind '$kind' for $who"
    }

    # Whole numbers
    if {$kind in {count whole}} {
        set least [expr {$kind eq "count" ? 1 : 0}]
        set wanted "$who must be a whole number of at least $least"
        if {![regexp {^[+-]?[0-9]+$} $value]} {
            error "$wanted, got \"$value\""
        }
        if {[regexp {^[+-]?0[0-9]+$} $value]} {
            error "$wanted, got \"$value\", whose leading zero Tcl reads as octal"
        }
        set number [expr {$value + 0}]
        if {$number < $least} {
            error "$wanted, got \"$value\""
        }
        return $number
    }

    # Plain decimals
    set wanted "$who must be a finite decimal number"
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value -> mantissa]} {
        error "$wanted, got \"$value\""
    }
    if {[regexp {^[+-]?0[0-9]+$} $value]} {
        error "$wanted, got \"$value\", whose leading zero Tcl reads as octal"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1.7976931348623157e308} {
        error "$wanted, got \"$value\", which overflows to Inf"
    }
    if {$number == 0 && [regexp {[1-9]} $mantissa]} {
        error "$wanted, got \"$value\", which underflows to 0"
    }
    if {$kind eq "positive" && $number <= 0} {
        error "$who must be greater than 0, got $value"
    }
    if {$kind eq "nonnegative" && $number < 0} {
        error "$who must not be negative, got $value"
    }
    return $number
}
