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
    if {[regexp {^CASE (\S+) (refused|drawn) drawn=(\d) instances=(\d+) labels=(\d+) drc=(\d+) size=(\S+) (.*)$} $line -> name status drawn instances labels errors size message]} {
        dict set results $name [list $status $drawn $instances $labels $errors $size [lindex $message 0]]
    }
}
set finished [expr {[string first "CASES done" $output] >= 0}]

proc outcome {name} {
    if {![dict exists $::results $name]} {
        error "case $name did not report"
    }
    lassign [dict get $::results $name] status drawn instances labels errors size message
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
    units_under_limit    {*unit count must be a whole number of at least 1, got "0"*}
    units_not_whole      {*unit count must be a whole number of at least 1, got "1.5"*}
    length_under_limit   {*L 0.125 is under 0.13 um*}
    length_off_generator {*L 0.135 is off the generator's 10 nm grid*}
    unknown_type         {*unknown type 'nfet'*}
    unknown_style        {*unknown style 'ring'*}
    garbled_width        {*W must be a finite decimal number, got "abc"*}
    pmos_under_limit     {*finger width 0.295 is under 0.30 um*}
    nmos_past_band       {*finger width 0.965 *longer than the NMOS band of 0.96 um*}
    pmos_past_band       {*finger width 1.245 *longer than the PMOS band of 1.24 um*}
    nmos_tiled_past_band {*finger width 0.965 *longer than the NMOS band of 0.96 um*}
    pmos_tiled_past_band {*finger width 1.245 *longer than the PMOS band of 1.24 um*}
    finger_of_1p2        {*finger width 1.2 *longer than the NMOS band of 0.96 um*}
    finger_of_100        {*finger width 100.0 *longer than the NMOS band of 0.96 um*}
    width_of_1e5         {*finger width 25000.0 *longer than the NMOS band of 0.96 um*}
    width_of_1e9         {*longer than the NMOS band of 0.96 um*}
    infinite_width       {*W must be a finite decimal number, got "Inf"*}
    overflowing_width    {unit_device: W must be a finite decimal number, got "1e400", which overflows to Inf}
    length_of_1e7        {unit_device: L 1e7 is over 10.0 um, the kit's largest L*nmos_maxL and pmos_maxL*}
    d_of_1e7             {unit_device: d 1e7 is over 2.0 um, largest_d of the template*}
    infinite_length      {unit_device: L must be a finite decimal number, got "Inf"}
    length_not_number    {unit_device: L must be a finite decimal number, got "NaN"}
    infinite_d           {unit_device: d must be a finite decimal number, got "Inf"}
    d_not_number         {unit_device: d must be a finite decimal number, got "NaN"}
    length_past_kit      {unit_device: L 10.01 is over 10.0 um, the kit's largest L*}
    length_at_kit_too_wide {unit_device: cell width 21.6 um (unit count 1, L 10, d 0.11) is over 12.0 um, widest_device_cell*}
    length_past_width    {unit_device: cell width 12.48 um (unit count 1, L 5.37, d 0.11) is over 12.0 um, widest_device_cell*}
    d_past_limit         {unit_device: d 2.01 is over 2.0 um, largest_d of the template*}
    units_octal          {unit_device: unit count must be a whole number of at least 1, got "010", whose leading zero Tcl reads as octal}
    units_hexadecimal    {unit_device: unit count must be a whole number of at least 1, got "0x2"}
    units_past_width     {unit_device: cell width 12.96 um (unit count 12, L 0.13, d 0.11) is over 12.0 um, widest_device_cell*}
    pmos_units_past_width {unit_device: cell width 12.48 um (unit count 11, L 0.13, d 0.11) is over 12.0 um, widest_device_cell*}
    options_odd          {unit_device: options must be a list of names and values, got 'labels'}
    options_odd_pair     {unit_device: options must be a list of names and values, got 'labels 1 labels'}
    options_unbalanced   {unit_device: options must be a list of names and values, got '\{'}
    options_unknown      {unit_device: unknown option 'colour', expected labels}
    labels_not_boolean   {unit_device: option labels must be a boolean, got 'maybe'}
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
    length_at_width      1
    d_at_limit           1
    units_at_width       1
    pmos_units_at_width  1
    labels_off           1
} {
    test unit_device-2.$name "accept $name" -body {
        outcome $name
    } -result [list drawn instances $instances drc 0 size predicted]
}

# Label the ports only when asked
test unit_device-3.labels_on "label G, D and VSS with labels 1" -body {
    lassign [dict get $::results labels_on] status drawn instances labels errors size
    list $status $labels $errors $size
} -result {drawn 3 0 predicted}

test unit_device-3.labels_off "draw no label with labels no" -body {
    lindex [dict get $::results labels_off] 3
} -result 0

# Every device cell of the build passes the request check
puts "unit_device.test: checking the device cells of magic/cells.tcl"
source [file join $root magic unit_device.tcl]
source [file join $root magic cells.tcl]
dict for {name arguments} [dict merge $uctile_device_cells [dict create uctile_halo_test $uctile_halo_device]] {
    test unit_device-4.$name "$name passes the request check" -body {
        lindex [uctile::check_request {*}$arguments] 4
    } -result [uctile::formulas::finger_width [lindex $arguments 1] [lindex $arguments 3]]
}

cleanupTests
