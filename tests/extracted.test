# Extracted test cells

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study extraction.tcl]
source [file join $root magic cells.tcl]
namespace import uctile::extraction::*

# Check every device of each extracted test cell for a drawn AS and AD
foreach cell [concat [dict keys $uctile_device_cells] $uctile_other_cells] {
    puts "extracted.test: reading build/extracted/$cell.spice"
    set path [file join $root build extracted $cell.spice]

    test extracted-1.$cell "$cell has devices, each with AS and AD above zero" -body {
        set devices [read_netlist $path]
        list [expr {[llength $devices] > 0}] [zero_area $devices]
    } -result {1 {}}

    test extracted-2.$cell "$cell has a drain net D" -body {
        dict get [drain_sums [read_netlist $path] D] devices
    } -match regexp -result {^[1-9][0-9]*$}
}

# Check the slices and test arrays the same way for drawn AS and AD
foreach cell [dict keys $uctile_slice_cells] {
    puts "extracted.test: reading build/extracted/$cell.spice"
    set path [file join $root build extracted $cell.spice]

    test extracted-3.$cell "$cell has devices, each with AS and AD above zero" -body {
        set devices [read_netlist $path]
        list [expr {[llength $devices] > 0}] [zero_area $devices]
    } -result {1 {}}
}

cleanupTests
