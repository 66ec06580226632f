# Uctile cell build

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic unit_device.tcl]
source [file join $root magic halo_test.tcl]
source [file join $root magic dff.tcl]
source [file join $root magic macro.tcl]
source [file join $root magic cells.tcl]

if {[info exists ::env(UCTILE_CELLS)] && $::env(UCTILE_CELLS) ne ""} {
    set wanted $::env(UCTILE_CELLS)
} else {
    set wanted [concat [dict keys $uctile_device_cells] [dict keys $uctile_slice_cells] $uctile_other_cells]
}

# Check the cells before build/mag is deleted
if {[catch {uctile::check_cells $wanted UCTILE_CELLS} message]} {
    puts "build: $message"
    exit 1
}
if {[llength $wanted] == 0} {
    puts "build: UCTILE_CELLS names no cell, so unset it to build every cell"
    exit 1
}
set drawn {}
foreach name $wanted {
    if {[dict exists $uctile_cell_needs $name]} {
        foreach needed [dict get $uctile_cell_needs $name] {
            if {$needed ni $drawn} {
                puts "build: $name places $needed, which UCTILE_CELLS must name before it"
                exit 1
            }
        }
    }
    lappend drawn $name
}

file delete -force [file join $root build mag]
foreach folder {mag gds size} {
    file mkdir [file join $root build $folder]
}
cd [file join $root build mag]

# Draw, check and write one cell
proc build_cell {root name} {
    global uctile_device_cells uctile_slice_cells
    puts "build: drawing $name"
    file delete -force $name.mag
    load $name -silent
    if {[dict exists $uctile_device_cells $name]} {
        set prediction [uctile::unit_device {*}[dict get $uctile_device_cells $name] {labels 1}]
    } elseif {$name eq "uctile_halo_test"} {
        set prediction [uctile::halo_test]
    } else {
        set prediction [{*}[dict get $uctile_slice_cells $name]]
    }
    puts "build: $name predicted $prediction"

    # Record the drawn bounding box for the study
    select top cell
    set previous [units]
    units microns
    lassign [box values] x1 y1 x2 y2
    units {*}$previous
    set channel [open [file join $root build size $name.size] w]
    puts $channel [format "width_um %.4f height_um %.4f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    close $channel

    # Run Magic's DRC before writing
    set rules [uctile::flat_drc $name]
    set errors [tcl::mathop::+ 0 {*}[dict values $rules]]
    puts "build: $name Magic DRC errors $errors"
    dict for {rule count} $rules {
        puts "build:   $rule ($count)"
    }
    writeall force $name {*}[cellname list children $name]
    gds write [file join $root build gds $name.gds]
    return $errors
}

# Build every cell, stopping at the first Tcl error because Magic itself
# exits with status 0 after one
set failed 0
foreach name $wanted {
    if {[catch {build_cell $root $name} errors]} {
        puts "build: $name failed: $errors"
        exit 1
    }
    if {$errors != 0} {
        incr failed
    }
}
if {$failed} {
    puts "build: $failed cell(s) with Magic DRC errors"
    exit 1
}
puts "build: done"
exit 0
