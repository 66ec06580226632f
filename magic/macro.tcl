# Macro placement

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place one slice with its origin at x in a macro row. Row 1 stands
# upright above the shared VSS rail, row 0 is mirrored below it.
proc uctile::place_slice {cell x row} {
    set rail [template::get slice_height]
    set orientation [expr {$row ? "" : "v"}]
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${rail}um
}

# Turn a shape of a slice into the macro's coordinates
proc uctile::slice_shape {shape x row} {
    lassign $shape layer x1 y1 x2 y2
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
# with its own spine pins
proc uctile::dff_array {} {
    set width [expr {[template::get bit_pitch_sites] * [template::get site]}]
    set pins $::uctile::dff::pins
    foreach row {0 1} {
        foreach column {0 1} {
            place_slice uctile_dff [expr {$column * $width}] $row
        }
    }
    foreach row {0 1} {
        foreach phase {CKP CKN} {
            label_slice_pin $phase$row [dict get $pins $phase] 0 $row
        }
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
