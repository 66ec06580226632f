# Rail-halo test cell

source [file join [file dirname [file normalize [info script]]] unit_device.tcl]
source [file join $uctile::here dff.tcl]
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
    if {![info exists ::uctile::dff::pins] || ![dict exists $::uctile::dff::pins VDD]} {
        error "halo_test: draw uctile_dff first, because the test cell places it"
    }
    set prediction [unit_device {*}$::uctile_halo_device {labels 1}]
    set length [dict get $prediction rail_um]
    set rail_half [expr {[template::get rail_width] / 2.0}]
    set halo [template::get rail_halo]

    # Stack the vias from Metal1 to TopMetal1 in the middle of the rail
    halo::via_stack [expr {($length - $stripe_width) / 2.0}] 0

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

    # Place a bit slice one site further along the rail, joined to it, with
    # a via stack on each of its rails
    set x [expr {$length + [template::get site]}]
    paint_box metal1 $length -$rail_half $x $rail_half
    getcell uctile_dff child 0 0 parent ${x}um 0um
    set slice [expr {[template::get bit_pitch_sites] * [template::get site]}]
    set middle [expr {$x + ($slice - $stripe_width) / 2.0}]
    halo::via_stack $middle 0
    halo::via_stack $middle [template::get vdd_y]
    lassign [dict get $::uctile::dff::pins VDD] layer x1 y1 x2 y2
    set shape [list $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2]
    paint_box {*}$shape
    label_box VDD {*}$shape
    return $prediction
}

# Stack the vias from Metal1 to TopMetal1 on a rail centred on y, over the
# width of a power stripe from x1
proc uctile::halo::via_stack {x1 y} {
    namespace upvar ::uctile::halo stripe_width stripe_width via_end via_end \
        via_half via_half topvia_pad_half topvia_pad_half \
        topvia_inset topvia_inset topmetal_half topmetal_half
    set rail_half [expr {[::uctile::template::get rail_width] / 2.0}]
    set x2 [expr {$x1 + $stripe_width}]
    foreach metal {metal2 metal3 metal4} {
        ::uctile::paint_box $metal $x1 [expr {$y - $rail_half}] $x2 [expr {$y + $rail_half}]
    }
    ::uctile::paint_box metal5 $x1 [expr {$y - $topvia_pad_half}] $x2 [expr {$y + $topvia_pad_half}]
    foreach via {via1 via2 via3 via4} {
        ::uctile::paint_box $via [expr {$x1 + $via_end}] [expr {$y - $via_half}] \
            [expr {$x2 - $via_end}] [expr {$y + $via_half}]
    }
    ::uctile::paint_box via5 [expr {$x1 + $topvia_inset}] [expr {$y - $topvia_pad_half}] \
        [expr {$x2 - $topvia_inset}] [expr {$y + $topvia_pad_half}]
    ::uctile::paint_box metal6 $x1 [expr {$y - $topmetal_half}] $x2 [expr {$y + $topmetal_half}]
}
