# Unit-device refusal tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run every case in one Magic process
puts "unit_device.test: running the request cases in Magic"
set magic [list magic -dnull -noconsole \
    -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
    [file join $root tests unit_device_cases.tcl]]
if {[catch {exec {*}$magic < /dev/null 2>@1} output]} {
    set output ""
}
set results [dict create]
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+) (refused|drawn) drawn=(\d) instances=(\d+) drc=(\d+) size=(\S+) (.*)$} $line -> name status drawn instances errors size message]} {
        dict set results $name [list $status $drawn $instances $errors $size [lindex $message 0]]
    }
}
set finished [expr {[string first "CASES done" $output] >= 0}]

proc outcome {name} {
    if {![dict exists $::results $name]} {
        error "case $name did not report"
    }
    lassign [dict get $::results $name] status drawn instances errors size message
    if {$status eq "refused"} {
        return [list refused drawn $drawn $message]
    }
    return [list drawn instances $instances drc $errors size $size]
}

test unit_device-0.1 {Magic ran every case} -body {
    set finished
} -result 1

# Refuse just past each limit, drawing nothing
foreach {name pattern} {
    finger_under_limit   {*finger width 0.295 is under 0.30 um*}
    finger_off_grid      {*finger width 0.3025*off the 5 nm grid*}
    finger_off_generator {*finger width 0.305*off the generator's 10 nm grid*}
    d_under_limit        {*d 0.105 is under 0.11 um, Cnt.f*}
    d_off_grid           {*d 0.112 is off the 5 nm grid*}
    d_off_generator      {*d 0.115 is off the generator's 10 nm grid*}
    units_under_limit    {*unit count must be an integer of at least 1, got '0'*}
    units_not_whole      {*unit count must be an integer of at least 1, got '1.5'*}
    length_under_limit   {*L 0.125 is under 0.13 um*}
    length_off_generator {*L 0.135 is off the generator's 10 nm grid*}
    unknown_type         {*unknown type 'nfet'*}
    unknown_style        {*unknown style 'ring'*}
    garbled_width        {*W must be a positive number*'abc'*}
    pmos_under_limit     {*finger width 0.295 is under 0.30 um*}
    nmos_past_band       {*finger width 0.965 *longer than the NMOS band of 0.96 um*}
    pmos_past_band       {*finger width 1.245 *longer than the PMOS band of 1.24 um*}
    nmos_tiled_past_band {*finger width 0.965 *longer than the NMOS band of 0.96 um*}
    pmos_tiled_past_band {*finger width 1.245 *longer than the PMOS band of 1.24 um*}
    finger_of_1p2        {*finger width 1.2 *longer than the NMOS band of 0.96 um*}
    finger_of_100        {*finger width 100.0 *longer than the NMOS band of 0.96 um*}
    width_of_1e5         {*finger width 25000.0 *longer than the NMOS band of 0.96 um*}
    width_of_1e9         {*longer than the NMOS band of 0.96 um*}
    infinite_width       {*W must be a finite number, got "Inf"*}
} {
    test unit_device-1.$name "refuse $name with nothing drawn" -body {
        lassign [outcome $name] status key drawn message
        list $status $drawn [string match $pattern $message]
    } -result {refused 0 1}
}

# Accept the value at each limit, clean in Magic's DRC and of the predicted size
foreach {name instances} {
    finger_at_limit      1
    finger_on_generator  1
    d_on_generator       1
    units_at_limit       1
    length_on_generator  1
    pmos_tiled_at_limit  1
    nmos_tiled_at_limit  2
    islands_at_cell_edge 1
    nmos_tiled_one_unit  1
    nmos_at_band         1
    pmos_at_band         1
    nmos_tiled_at_band   2
    pmos_tiled_at_band   1
} {
    test unit_device-2.$name "accept $name" -body {
        outcome $name
    } -result [list drawn instances $instances drc 0 size predicted]
}

cleanupTests
