# Number reader tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
puts "number.test: reading good and bad numbers"

# Accept plain decimals, at each limit
foreach {name value kind expected} {
    decimal        1.2                     finite      1.2
    signed         -0.25                   finite      -0.25
    exponent       1e-3                    positive    0.001
    capital        2.5E2                   finite      250.0
    trailing_point 5.                      finite      5.0
    leading_point  .5                      positive    0.5
    zero_point     00.5                    finite      0.5
    largest        1.7976931348623157e308  finite      1.7976931348623157e+308
    zero_exponent  0e-400                  nonnegative 0.0
    zero           0                       nonnegative 0.0
    least_count    1                       count       1
    plus_count     +3                      count       3
    zero_whole     0                       whole       0
} {
    test number-1.$name "accept $value as $kind" -body {
        uctile::number test x $value $kind
    } -result $expected
}

# Refuse everything else with the name of the value
foreach {name value kind message} {
    overflow       1e400       finite      {test: x must be a finite decimal number, got "1e400", which overflows to Inf}
    overflow_low   -1e400      finite      {test: x must be a finite decimal number, got "-1e400", which overflows to Inf}
    past_largest   1.8e308     finite      {test: x must be a finite decimal number, got "1.8e308", which overflows to Inf}
    underflow      1e-400      positive    {test: x must be a finite decimal number, got "1e-400", which underflows to 0}
    octal          010         finite      {test: x must be a finite decimal number, got "010", whose leading zero Tcl reads as octal}
    octal_count    010         count       {test: x must be a whole number of at least 1, got "010", whose leading zero Tcl reads as octal}
    hex            0x2         finite      {test: x must be a finite decimal number, got "0x2"}
    hex_count      0x2         count       {test: x must be a whole number of at least 1, got "0x2"}
    binary         0b1         finite      {test: x must be a finite decimal number, got "0b1"}
    infinity       Inf         finite      {test: x must be a finite decimal number, got "Inf"}
    not_number     NaN         finite      {test: x must be a finite decimal number, got "NaN"}
    word           abc         finite      {test: x must be a finite decimal number, got "abc"}
    empty          {}          finite      {test: x must be a finite decimal number, got ""}
    space          { 1}        finite      {test: x must be a finite decimal number, got " 1"}
    zero_positive  0           positive    {test: x must be greater than 0, got 0}
    below_zero     -1e-9       nonnegative {test: x must not be negative, got -1e-9}
    zero_count     0           count       {test: x must be a whole number of at least 1, got "0"}
    below_whole    -1          whole       {test: x must be a whole number of at least 0, got "-1"}
    fraction_count 1.5         count       {test: x must be a whole number of at least 1, got "1.5"}
    unknown_kind   1           odd         {number: unknown kind 'odd' for test: x}
} {
    test number-2.$name "refuse [list $value] as $kind" -body {
        uctile::number test x $value $kind
    } -returnCodes error -result $message
}

cleanupTests
