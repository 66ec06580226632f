# Uctile abstract views

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic draw.tcl]
source [file join $root magic cells.tcl]

# Port uses other than signal
set uctile_port_uses {VDD power VSS ground CK clock}

# Read the port directions from the PININFO line under the cell's .SUBCKT
proc pin_classes {root name} {
    set path [file join $root cells $name.cdl]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern "(?in)^\\.subckt\[ \t\]+$name\[ \t\]\[^\n\]*\n\\*\\.pininfo\[ \t\]+(\[^\n\]*)"
    if {![regexp $pattern $text -> pininfo]} {
        error "cells/$name.cdl has no *.PININFO line under .SUBCKT $name"
    }
    set classes [dict create]
    foreach entry $pininfo {
        if {![regexp {^([^:]+):([IOB])$} $entry -> port letter]} {
            error "cells/$name.cdl: PININFO entry '$entry' is not PORT:I, PORT:O or PORT:B"
        }
        dict set classes $port [dict get {I input O output B bidirectional} $letter]
    }
    return $classes
}

# Write the LEF of one built cell
proc write_view {root name} {
    global uctile_port_uses
    if {![file exists $name.mag]} {
        error "build/mag/$name.mag does not exist, so run make first"
    }
    load $name -silent

    # Take the slice boundary, which the drawing sets
    units microns
    if {[catch {property FIXED_BBOX} bound] || [llength $bound] != 4} {
        error "$name has no FIXED_BBOX, so its drawing must call uctile::set_boundary"
    }
    foreach value $bound {
        uctile::number views "$name FIXED_BBOX" $value
    }
    lassign $bound x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        error "$name has its boundary corner at $x1 $y1, not at the origin"
    }

    # Mark the rail halo, the crossing columns and the block class
    uctile::paint_halo_obs $x2 $y2
    if {![catch {property crossings} crossings] && $crossings ne ""} {
        uctile::paint_crossing_obs $crossings $y2
    }
    property LEFclass BLOCK

    # Check that the layout's ports are the schematic's, since Magic only
    # prints a message for a port name that it cannot find
    select top cell
    set ports {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend ports [port $index name]
    }
    set classes [pin_classes $root $name]
    set drawn [lsort -unique $ports]
    set listed [lsort [dict keys $classes]]
    if {$drawn ne $listed} {
        error "$name has the ports '$drawn' in its layout and '$listed' in its PININFO"
    }

    # Give every port its direction and use
    dict for {port class} $classes {
        port $port class $class
        if {[dict exists $uctile_port_uses $port]} {
            port $port use [dict get $uctile_port_uses $port]
        } else {
            port $port use signal
        }
    }

    # Write the LEF under a header that names its generator
    set path [file join $root build lef $name.lef]
    lef write $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $name\n" $text] || ![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height]} {
        error "Magic wrote no MACRO $name with a SIZE to build/lef/$name.lef"
    }

    # Drop the header statement that LEF 5.6 made obsolete, on which
    # OpenROAD warns at every read
    regsub -line {^\s*NOWIREEXTENSIONATPIN\s+\S+\s*;\n} $text {} text
    set channel [open $path w]
    puts -nonewline $channel "# $name abstract, written by Magic's lef write from magic/views.tcl\n$text"
    close $channel
    puts "views: $name SIZE $width by $height, [regexp -all {\n  PIN } $text] pins"
}

# Refuse a cell with no built layout, boundary or port list
proc check_view {root name} {
    set path [file join $root build mag $name.mag]
    if {![file isfile $path]} {
        error "build/mag/$name.mag does not exist, so run make first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^string FIXED_BBOX } $text]} {
        error "$name has no FIXED_BBOX in build/mag/$name.mag, so its drawing must call uctile::set_boundary"
    }
    if {![file isfile [file join $root cells $name.cdl]]} {
        error "cells/$name.cdl does not exist"
    }
    pin_classes $root $name
}

# Check the cells before build/lef is deleted
if {![info exists ::env(UCTILE_VIEW_CELLS)] || [string trim $::env(UCTILE_VIEW_CELLS)] eq ""} {
    puts "views: UCTILE_VIEW_CELLS names no cell"
    exit 1
}
set wanted $::env(UCTILE_VIEW_CELLS)
if {[catch {uctile::check_cells $wanted UCTILE_VIEW_CELLS} message]} {
    puts "views: $message"
    exit 1
}
foreach name $wanted {
    if {[catch {check_view $root $name} message]} {
        puts "views: $name refused: $message"
        exit 1
    }
}

file delete -force [file join $root build lef]
file mkdir [file join $root build lef]
cd [file join $root build mag]

# Write every view, stopping at the first Tcl error because Magic itself
# exits with status 0 after one
foreach name $wanted {
    if {[catch {write_view $root $name} message]} {
        puts "views: $name failed: $message"
        exit 1
    }
}
puts "views: done"
exit 0
