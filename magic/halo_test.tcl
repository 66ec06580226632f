# Rail-halo test cell

source [file join [file dirname [file normalize [info script]]] unit_device.tcl]
source [file join $uctile::here cells.tcl]

namespace eval uctile::halo {
    # Block power grid of the kit's OpenROAD platform
    variable stripe_width 2.20
    # Via areas are drawn inside the pads; Magic puts its cuts 0.005 um
    # inside a Via1 to Via4 area and 0.10 um inside a TopVia1 area.
    variable via_end 0.05
    variable via_half 0.17
    variable topvia_pad_half 0.31
    variable topvia_inset 0.32
    variable topmetal_half 0.82
    variable line_width 0.20
}

# Draw the test cell into the edit cell. The device's drain bus lies
# nearest the rail at its 0.30 um fingers, the rail carries the via stack
# that the block's power grid drops where a 2.2 um TopMetal1 stripe
# crosses, and Metal2 and Metal3 lines run at the rail halo, so the kit's
# DRC sees every slice metal against the stack's pads.
proc uctile::halo_test {} {
    namespace upvar halo stripe_width stripe_width via_end via_end \
        via_half via_half topvia_pad_half topvia_pad_half \
        topvia_inset topvia_inset topmetal_half topmetal_half \
        line_width line_width
    set prediction [unit_device {*}$::uctile_halo_device {labels 1}]
    set length [dict get $prediction rail_um]
    set rail_half [expr {[template::get rail_width] / 2.0}]
    set halo [template::get rail_halo]

    # Stack the vias from Metal1 to TopMetal1 in the middle of the rail
    set x1 [expr {($length - $stripe_width) / 2.0}]
    set x2 [expr {$x1 + $stripe_width}]
    foreach metal {metal2 metal3 metal4} {
        paint_box $metal $x1 -$rail_half $x2 $rail_half
    }
    paint_box metal5 $x1 -$topvia_pad_half $x2 $topvia_pad_half
    foreach via {via1 via2 via3 via4} {
        paint_box $via [expr {$x1 + $via_end}] -$via_half [expr {$x2 - $via_end}] $via_half
    }
    paint_box via5 [expr {$x1 + $topvia_inset}] -$topvia_pad_half \
        [expr {$x2 - $topvia_inset}] $topvia_pad_half
    paint_box metal6 $x1 -$topmetal_half $x2 $topmetal_half

    # Run the lines at the halo
    set pins {}
    foreach {name layer side} {UP3 metal3 1 DN2 metal2 -1 DN3 metal3 -1} {
        set near [expr {$side * $halo}]
        set far [expr {$side * ($halo + $line_width)}]
        set shape [list $layer 0 [expr {min($near, $far)}] $length [expr {max($near, $far)}]]
        paint_box {*}$shape
        lappend pins $name $shape
    }
    dict for {name shape} $pins {
        label_box $name {*}$shape
    }
    return $prediction
}
