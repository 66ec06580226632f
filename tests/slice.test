# Slice procedure refusal tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run every case in one Magic process, in a scratch folder of its own
puts "slice.test: running the slice procedure cases in Magic"
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] uctile_slice_[pid]]
file delete -force $scratch
file mkdir $scratch
set ::env(UCTILE_SCRATCH) $scratch
set magic [list magic -dnull -noconsole \
    -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
    [file join $root tests slice_cases.tcl]]
if {[catch {exec {*}$magic < /dev/null 2>@1} output]} {
    set output ""
}
file delete -force $scratch
set results [dict create]
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+) (refused|done) drawn=(\d) instances=(\d+) boundary=(\d) stray=(\S+) (.*)$} $line -> name status drawn instances boundary stray message]} {
        dict set results $name [list $status $drawn $instances $boundary $stray [lindex $message 0]]
    }
}
set finished [expr {[string first "CASES done" $output] >= 0}]

proc outcome {name} {
    if {![dict exists $::results $name]} {
        error "case $name did not report"
    }
    return [dict get $::results $name]
}

test slice-0.1 {Magic ran every case} -body {
    set finished
} -result 1

# Refuse each bad argument with its message, drawing nothing, setting no
# boundary and leaving no empty cell behind
puts "slice.test: checking the refusals"
foreach {name message} {
    place_unknown_cell   {place_slice: no cell 'nocell' is loaded or on Magic's search path}
    place_empty_cell     {place_slice: no cell '' is loaded or on Magic's search path}
    place_infinite_x     {place_slice: x must be a finite decimal number, got "Inf"}
    place_nan_x          {place_slice: x must be a finite decimal number, got "NaN"}
    place_overflow_x     {place_slice: x must be a finite decimal number, got "1e400", which overflows to Inf}
    place_garbled_x      {place_slice: x must be a finite decimal number, got "1.2um"}
    place_row_2          {place_slice: row must be 0 or 1, got '2'}
    place_row_negative   {place_slice: row must be 0 or 1, got '-1'}
    place_row_word       {place_slice: row must be 0 or 1, got 'true'}
    shape_garbled_x      {slice_shape: x must be a finite decimal number, got "abc"}
    shape_row_2          {slice_shape: row must be 0 or 1, got '2'}
    shape_short          {slice_shape: shape must be a layer and four coordinates, got 'metal2 0 0 1'}
    shape_overflow       {slice_shape: shape y2 must be a finite decimal number, got "1e400", which overflows to Inf}
    pin_infinite_x       {slice_shape: x must be a finite decimal number, got "Inf"}
    boundary_garbled     {set_boundary: width must be a finite decimal number, got "abc"}
    boundary_negative    {set_boundary: width must be greater than 0, got -1}
    boundary_zero        {set_boundary: width must be greater than 0, got 0}
    boundary_infinite    {set_boundary: width must be a finite decimal number, got "Inf"}
    boundary_octal       {set_boundary: width must be a finite decimal number, got "012", whose leading zero Tcl reads as octal}
    height_garbled       {set_boundary: height must be a finite decimal number, got "abc"}
    height_negative      {set_boundary: height must be greater than 0, got -1}
    halo_garbled         {paint_halo_obs: width must be a finite decimal number, got "abc"}
    halo_infinite        {paint_halo_obs: height must be a finite decimal number, got "Inf"}
    crossing_garbled     {paint_crossing_obs: column edge must be a finite decimal number, got "abc"}
    crossing_odd         {paint_crossing_obs: the column edges '0 0.48 1' are not pairs}
    crossing_negative    {paint_crossing_obs: height must be greater than 0, got -1}
    dff_array_before_dff {dff_array: draw uctile_dff first, so that its pins are known}
    dff_array_two_phase  {dff_array: uctile_dff has no pin CK, so draw uctile_dff first}
} {
    test slice-1.$name "refuse $name with nothing drawn" -body {
        outcome $name
    } -result [list refused 0 0 0 none $message]
}

# Accept good arguments
puts "slice.test: checking the accepted cases"
foreach {name drawn instances boundary stray} {
    place_loaded        1 1 0 none
    place_mirrored      1 1 0 none
    place_on_path       1 1 0 none
    pin_good            1 0 0 none
    boundary_good       0 0 1 none
    boundary_default    0 0 1 none
    halo_good           1 0 0 none
    crossing_good       1 0 0 none
    dff_array_after_dff 1 1 0 uctile_dff
} {
    test slice-2.$name "accept $name" -body {
        lrange [outcome $name] 0 4
    } -result [list done $drawn $instances $boundary $stray]
}

test slice-2.dff_ports {the bit slice has the single-phase ports, 20 devices and a boundary} -body {
    outcome dff_ports
} -result {done 1 20 1 none {CK D Q VDD VSS}}

test slice-2.shape_good {a mirrored shape turns about the shared rail} -body {
    lassign [lindex [outcome shape_good] 5] layer x1 y1 x2 y2
    list $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
} -result {metal2 0.480 3.560 1.480 4.000}

cleanupTests
