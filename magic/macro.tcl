# Macro placement

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Tell whether Magic has a cell loaded or can read it from its search
# path. Check this before getcell, because a getcell that cannot read its
# cell leaves an empty cell of that name behind and raises no error.
proc uctile::cell_found {cell} {
    if {$cell eq "" || [catch {cellname list exists $cell} found]} {
        return 0
    }
    if {$found eq $cell} {
        return 1
    }
    set root [expr {[info exists ::CAD_ROOT] ? $::CAD_ROOT : ""}]
    foreach folder [regexp -all -inline {[^\s:]+} "[path search] [path cell]"] {
        set folder [string map [list {${CAD_ROOT}} $root {$CAD_ROOT} $root] $folder]
        foreach suffix {.mag .mag.gz} {
            if {[file isfile [file join $folder $cell$suffix]]} {
                return 1
            }
        }
    }
    return 0
}

# Refuse a position that is not a finite x in row 0 or 1
proc uctile::CheckPosition {caller x row} {
    number $caller x $x
    if {$row ni {0 1}} {
        error "$caller: row must be 0 or 1, got '$row'"
    }
}

# Place one slice with its origin at x in a macro row. Row 1 stands
# upright above the shared VSS rail, row 0 is mirrored below it.
proc uctile::place_slice {cell x row} {
    CheckPosition place_slice $x $row
    if {![cell_found $cell]} {
        error "place_slice: no cell '$cell' is loaded or on Magic's search path"
    }
    set rail [template::get slice_height]
    set orientation [expr {$row ? "" : "v"}]
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${rail}um
}

# Turn a shape of a slice into the macro's coordinates
proc uctile::slice_shape {shape x row} {
    CheckPosition slice_shape $x $row
    if {[catch {llength $shape} count] || $count != 5} {
        error "slice_shape: shape must be a layer and four coordinates, got '$shape'"
    }
    lassign $shape layer x1 y1 x2 y2
    foreach name {x1 y1 x2 y2} {
        number slice_shape "shape $name" [set $name]
    }
    set rail [template::get slice_height]
    if {$row} {
        return [list $layer [expr {$x + $x1}] [expr {$rail + $y1}] [expr {$x + $x2}] [expr {$rail + $y2}]]
    }
    return [list $layer [expr {$x + $x1}] [expr {$rail - $y2}] [expr {$x + $x2}] [expr {$rail - $y1}]]
}

# Label a port of the macro on a slice's pin, over a copy of its paint so
# that the label sits on the macro's own geometry
proc uctile::label_slice_pin {name shape x row} {
    set placed [slice_shape $shape $x $row]
    paint_box {*}$placed
    label_box $name {*}$placed
}

# Test array of four bit slices: two abutted bits in each row, each row
# with its own spine pin
proc uctile::dff_array {} {
    if {![info exists ::uctile::dff::pins]} {
        error "dff_array: draw uctile_dff first, so that its pins are known"
    }
    foreach pin {D Q CK VDD VSS} {
        if {![dict exists $::uctile::dff::pins $pin]} {
            error "dff_array: uctile_dff has no pin $pin, so draw uctile_dff first"
        }
    }
    set width [expr {[template::get bit_pitch_sites] * [template::get site]}]
    set pins $::uctile::dff::pins
    foreach row {0 1} {
        foreach column {0 1} {
            place_slice uctile_dff [expr {$column * $width}] $row
        }
    }
    foreach row {0 1} {
        label_slice_pin CK$row [dict get $pins CK] 0 $row
    }
    foreach pin {D Q} {
        set bit 0
        foreach row {0 1} {
            foreach column {0 1} {
                label_slice_pin $pin$bit [dict get $pins $pin] [expr {$column * $width}] $row
                incr bit
            }
        }
    }

    # Each row has its own VDD rail, which the level above joins
    label_slice_pin VDD [dict get $pins VDD] 0 0
    label_slice_pin VDD [dict get $pins VDD] 0 1
    label_slice_pin VSS [dict get $pins VSS] 0 1
    return [dict create width_um [expr {2 * $width}] height_um [expr {2 * [template::get slice_height]}]]
}
