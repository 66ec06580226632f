# Slice drawing helpers

namespace eval uctile {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $uctile::here template.tcl]
source [file join $uctile::here number.tcl]

namespace eval uctile {

    # Kit rule values and generator geometry the drawing relies on (um)
    variable contact 0.16            ;# Cnt.a
    variable contact_enclosure 0.07  ;# Cnt.c, Activ around a contact
    variable min_d 0.11              ;# Cnt.f, contact to gate
    variable max_length 10.0         ;# nmos_maxL and pmos_maxL of the kit's device tech file
    variable min_finger 0.30         ;# narrower, the generator dogbones its contacts
    variable generator_grid 0.01     ;# the generator rounds w, l and contact distance up to it
    variable poly_end_cap 0.18       ;# generator poly beyond Activ on the rail side
    variable gate_contact_reach 0.37 ;# generator gate contacts beyond Activ
    variable well_enclosure 0.31     ;# NWell the PMOS generator draws around Activ
    variable strip_metal 0.26        ;# generator Metal1 on each contact strip
    variable via 0.20                ;# a Via1 area in which Magic puts one 0.19 cut (V1.a)
    variable via_end 0.05            ;# V1.c1, Metal end cap on Via1
    variable via_edge 0.01           ;# V1.c, Metal1 around Via1
    variable metal_space 0.18        ;# M1.b
    variable activ_space 0.21        ;# Act.b
    variable min_metal_area 0.09     ;# M1.d
    variable min_metal2_area 0.144   ;# M2.d
    variable bus_height 0.30         ;# Metal2 drain bus
    variable gate_bar_gap 0.14       ;# generator gate bar beyond Activ
    variable gate_bar_width 0.16     ;# generator gate bar

    # Round up to the manufacturing grid
    proc snap_up {value} {
        set grid [template::get grid]
        return [expr {$grid * ceil($value / $grid - 1e-6)}]
    }

    proc on_grid {value {grid {}}} {
        if {$grid eq ""} {
            set grid [template::get grid]
        }
        set steps [expr {$value / $grid}]
        return [expr {abs($steps - round($steps)) < 1e-6}]
    }

    # Paint one rectangle given in um
    proc paint_box {layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    # Paint a rectangle given by its distances from the rail on one side
    proc paint_side {side layer x1 low x2 high} {
        if {$side > 0} {
            paint_box $layer $x1 $low $x2 $high
        } else {
            paint_box $layer $x1 [expr {-$high}] $x2 [expr {-$low}]
        }
    }

    proc label_box {text layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $text c $layer
        port make
    }

    # Place one kit generator device with the lower-left corner of its cell
    # at x, y and return the placed bounding box (um)
    proc place_device {owner instance type x y parameters} {
        if {$type ni {nmos pmos}} {
            error "place_device: unknown type '$type', expected nmos or pmos"
        }
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::sg13_lv_$type $instance {*}$parameters

        # Rename the generated cell after its owner. The generator names a
        # cell by a short hash of its parameters and reuses any cell of that
        # name, so two sizes that share a hash would otherwise share a cell.
        cellname rename [instance list celldef $instance] ${owner}_$instance

        # Read the placed box in um
        select cell $instance
        set previous [units]
        units microns
        set placed [box values]
        units {*}$previous
        select clear
        return $placed
    }
}

# Draw one tap island of two contacts centred on x under the rail at y
proc uctile::tap_island {diffusion contact x y} {
    variable contact_enclosure
    set island [::uctile::template::get tap_island_width]
    set half [::uctile::template::get tap_half_height]
    set c $::uctile::contact
    set low [expr {$x - $island / 2}]
    set high [expr {$x + $island / 2}]
    paint_box $diffusion $low [expr {$y - $half}] $high [expr {$y + $half}]
    foreach left [list [expr {$low + $contact_enclosure}] [expr {$high - $contact_enclosure - $c}]] {
        paint_box $contact $left [expr {$y - $c / 2}] [expr {$left + $c}] [expr {$y + $c / 2}]
    }
}

# Set the slice boundary, which Magic writes as prBoundary in the GDS and
# as SIZE in the LEF, in place of the bounding box of the paint
proc uctile::set_boundary {width {height {}}} {
    if {$height eq ""} {
        set height [template::get slice_height]
    }
    number set_boundary width $width positive
    number set_boundary height $height positive
    set previous [units]
    units internal
    box values 0um 0um ${width}um ${height}um
    property FIXED_BBOX [box values]
    units {*}$previous
}

# Paint the rail halo of a slice as Metal2 and Metal3 obstruction, at
# every rail from y 0 to its height and inside the slice. Paint it only for
# the LEF, because Magic's DRC spaces metal from obstruction paint as from
# metal (M2.b). Obstruction painted over a Via2 removes the cut, so a Via2
# in the halo is refused.
proc uctile::paint_halo_obs {width {height {}}} {
    set pitch [template::get slice_height]
    if {$height eq ""} {
        set height $pitch
    }
    number paint_halo_obs width $width positive
    number paint_halo_obs height $height positive
    set rows [expr {round($height / $pitch)}]
    if {$rows < 1 || abs($height - $rows * $pitch) > 1e-6} {
        error "paint_halo_obs: height $height um is no whole number of $pitch um rows"
    }
    set halo [template::get rail_halo]
    for {set rail 0} {$rail <= $rows} {incr rail} {
        set low [expr {max($rail * $pitch - $halo, 0)}]
        set high [expr {min($rail * $pitch + $halo, $height)}]

        # Refuse a Via2 in the band
        box values 0um ${low}um ${width}um ${high}um
        select clear
        select area via2
        set found [lindex [what -list] 0]
        select clear
        if {[llength $found]} {
            error "paint_halo_obs: Via2 lies in the rail halo from y $low to $high um"
        }

        # Paint both obstruction layers, which the kit locks
        foreach layer {obsm2 obsm3} {
            tech unlocked $layer
            paint_box $layer 0 $low $width $high
            tech revert $layer
        }
    }
}

# Paint the crossing columns of a slice, given as pairs of edges, as
# Metal2 obstruction over the whole height, for the LEF only. Metal3 is
# left open, because the spine pins run across every column.
proc uctile::paint_crossing_obs {edges height} {
    if {[catch {llength $edges} count] || $count % 2} {
        error "paint_crossing_obs: the column edges '$edges' are not pairs"
    }
    foreach edge $edges {
        number paint_crossing_obs "column edge" $edge
    }
    number paint_crossing_obs height $height positive
    tech unlocked obsm2
    foreach {low high} $edges {
        paint_box obsm2 $low 0 $high $height
    }
    tech revert obsm2
}

# Paint one via area centred on x, y, in which Magic puts one cut
proc uctile::Via {layers x y} {
    set half [expr {$::uctile::via / 2}]
    foreach layer $layers {
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Vertical line of a layer centred on x
proc uctile::Line {layer x y1 y2 {width {}}} {
    if {$width eq ""} {
        set width [expr {$layer eq "metal1" ? 0.16 : 0.20}]
    }
    paint_box $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Horizontal run of a layer centred on y between two x, each end carried
# past its x by the given overhang
proc uctile::Run {layer y x1 x2 {width {}} {overhang {}}} {
    if {$width eq ""} {
        set width [expr {$layer eq "metal1" ? 0.16 : 0.20}]
    }
    if {$overhang eq ""} {
        set overhang [expr {$width / 2}]
    }
    paint_box $layer [expr {min($x1, $x2) - $overhang}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2) + $overhang}] [expr {$y + $width / 2}]
}
