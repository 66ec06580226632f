# Clock driver slices

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $uctile::here cells.tcl]

namespace eval uctile::ckdrv {
    namespace path ::uctile

    # Pins of every device cell drawn in this run, by cell name
    variable device_pins [dict create]

    # Ports of the last slice drawn
    variable pins {}
}

# Keep the pins that unit_device returned for a device cell
proc uctile::ckdrv::remember {name prediction} {
    variable device_pins
    dict set device_pins $name [dict get $prediction pins]
}

proc uctile::ckdrv::Pin {cell pin} {
    variable device_pins
    if {![dict exists $device_pins $cell $pin]} {
        error "ckdrv: no pin $pin of $cell; the device cells must be drawn first"
    }
    dict get $device_pins $cell $pin
}

# Place a device cell with its rail at y, upright or mirrored, and return
# the placed shape of each of its pins
proc uctile::ckdrv::Place {cell x y mirrored} {
    variable device_pins
    set orientation [expr {$mirrored ? "v" : ""}]
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
    set placed [dict create]
    dict for {name shape} [dict get $device_pins $cell] {
        lassign $shape layer x1 y1 x2 y2
        if {$mirrored} {
            dict set placed $name [list $layer [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
        } else {
            dict set placed $name [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
    }
    return $placed
}

# Crossing columns of a two-band device placed at x, as pairs of edges
proc uctile::ckdrv::Inner {cell x crossing} {
    lassign [Pin $cell G] layer x1 y1 x2 y2
    if {$layer ne "metal2"} {
        return {}
    }
    set right [expr {$x + [Width $cell]}]
    list $x [expr {$x + $crossing}] [expr {$right - $crossing}] $right
}

proc uctile::ckdrv::Width {cell} {
    lindex [Pin $cell [expr {[string match *_p $cell] ? "VDD" : "VSS"}]] 3
}

# Via1 with Metal1 and Metal2 pads, and Via2 with its Metal3 pad on top.
# A Metal2 pad between the two vias is grown to the least area (M2.d).
proc uctile::ckdrv::Stack {x y {levels {1 2}}} {
    foreach level $levels {
        set below [expr {$level == 1 ? "metal1" : "metal2"}]
        set above [expr {$level == 1 ? "metal2" : "metal3"}]
        Via via$level $x $y
        paint_box $below [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        paint_box $above [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    if {$levels eq {1 2}} {
        paint_box metal2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    }
}

proc uctile::ckdrv::Centre {shape} {
    lassign $shape layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Join the gates of an inverter's NMOS and PMOS cells to an input on the
# local Metal3 track of their row. A finger or one-band gate is a Metal1
# bar, joined by a Metal1 line with a via stack on the track; a two-band
# NMOS gate is the Metal2 strap of its crossing column, carried to the
# track.
proc uctile::ckdrv::Gates {nmos pmos track} {
    set xs {}
    set edges {}
    set bars {}
    foreach shape [list [dict get $nmos G] [dict get $pmos G]] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "metal2"} {
            # Keep the strap's own width, so that it keeps its spacing
            # to the column beside it
            set x [expr {($x1 + $x2) / 2.0}]
            Line metal2 $x [expr {$y1 < $track ? $y1 : $y2}] [expr {$track + ($y1 < $track ? 0.145 : -0.145)}] [expr {$x2 - $x1}]
            Via via2 $x $track
            paint_box metal3 [expr {$x - 0.145}] [expr {$track - 0.105}] [expr {$x + 0.145}] [expr {$track + 0.105}]
            lappend xs $x
            lappend edges $x1 $x2
        } else {
            lappend bars $shape
        }
    }
    if {[llength $bars] == 2} {
        # Both are Metal1 bars over the same gates
        lassign [lindex $bars 0] layer a1 b1 a2 b2
        lassign [lindex $bars 1] layer c1 d1 c2 d2
        set x [expr {(max($a1, $c1) + min($a2, $c2)) / 2.0}]
        Line metal1 $x [expr {min($b1, $d1)}] [expr {max($b2, $d2)}] 0.16
        Stack $x $track
        lappend xs $x
        lappend edges [expr {$x - 0.145}] [expr {$x + 0.145}]
    } elseif {[llength $bars] == 1} {
        lassign [lindex $bars 0] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        Line metal1 $x [expr {$y1 < $track ? $y1 : $y2}] $track 0.16
        Stack $x $track
        lappend xs $x
        lappend edges [expr {$x - 0.145}] [expr {$x + 0.145}]
    }
    if {[llength $xs] > 1} {
        Run metal2 $track [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges] 0.50 0
    }
    return $xs
}

# Carry a drain bus to the right onto a vertical Metal2 line at x
proc uctile::ckdrv::Bus {shape x} {
    lassign $shape layer x1 y1 x2 y2
    paint_box metal2 $x1 $y1 [expr {$x + 0.10}] $y2
    list [expr {($y1 + $y2) / 2.0}]
}

# Refuse a style or drive the template has no devices for, or a driver
# whose device cells were not drawn in this run
proc uctile::ckdrv::Check {style drive} {
    variable device_pins
    set units [template::get driver_units]
    if {$style ni [dict keys $units]} {
        error "ckdrv: unknown style '$style', expected [Choices [dict keys $units]]"
    }
    set drives [dict keys [dict get $units $style]]
    if {$drive ni $drives} {
        error "ckdrv: unknown drive '$drive', expected [Choices $drives]"
    }
    foreach cell [dict get $::uctile_cell_needs uctile_ckdrv_${style}_$drive] {
        if {![dict exists $device_pins $cell]} {
            error "ckdrv: draw the device cell $cell first, because the $style $drive driver places it"
        }
    }
}

# Join names as "a, b or c"
proc uctile::ckdrv::Choices {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] or [lindex $names end]"
}

# Draw a driver slice into the edit cell
proc uctile::ckdrv::draw {style drive} {
    variable pins
    Check $style $drive
    set site [template::get site]
    set row [template::get slice_height]
    set height [expr {2 * $row}]
    set middle $row
    set crossing [template::get crossing_width]
    set rail_half [expr {[template::get rail_width] / 2.0}]
    set spine [template::get spine_tracks]
    set local [template::get driver_local_track]
    set upper_track [expr {$middle + $local}]
    set lower_track [expr {$middle - $local}]
    set ckp_tracks [list [expr {$middle - [dict get $spine CKP]}] [expr {$middle + [dict get $spine CKP]}]]
    set ckn_tracks [list [expr {$middle - [dict get $spine CKN]}] [expr {$middle + [dict get $spine CKN]}]]
    set prefix uctile_ckdrv_${style}_$drive
    set first uctile_ckdrv_${drive}_first
    set two_band_ckn [expr {$style eq "tiled" && [lindex [dict get [template::get driver_units] $style $drive] 2] > 1}]

    # Columns from the left: the VDD joiner and CK, each a crossing column
    set vdd_x [expr {$crossing / 2.0 - 0.04}]
    set ck_x [expr {1.5 * $crossing}]
    set crossings [list 0 [expr {2 * $crossing}]]
    set x [expr {2 * $crossing}]

    # First inverter in the upper row, its output on a crossing column
    set a_n [Place ${first}_n $x $middle 0]
    set a_p [Place ${first}_p $x $height 0]
    set x [expr {$x + max([Width ${first}_n], [Width ${first}_p])}]
    set ckb_x [expr {$x + $crossing / 2.0}]
    lappend crossings $x [expr {$x + $crossing}]
    set x [expr {$x + $crossing}]

    # Last stage of CKP: NMOS at the middle rail, PMOS in the upper row
    set p_n [Place ${prefix}_n $x $middle 0]
    set p_p [Place ${prefix}_p $x $height 0]
    lappend crossings {*}[Inner ${prefix}_n $x $crossing]
    set x [expr {$x + max([Width ${prefix}_n], [Width ${prefix}_p])}]
    set ckp_x [expr {$x + $crossing / 2.0}]
    lappend crossings $x [expr {$x + $crossing}]
    set x [expr {$x + $crossing}]

    # Last stage of CKN: NMOS at the middle rail, mirrored into the lower
    # row unless it has two bands, and PMOS in the lower row
    set n_n [Place ${prefix}_ckn_n $x $middle [expr {!$two_band_ckn}]]
    set n_p [Place ${prefix}_ckn_p $x 0 1]
    lappend crossings {*}[Inner ${prefix}_ckn_n $x $crossing]
    set x [expr {$x + max([Width ${prefix}_ckn_n], [Width ${prefix}_ckn_p])}]
    set ckn_x [expr {$x + $crossing / 2.0}]
    lappend crossings $x [expr {$x + $crossing}]
    set x [expr {$x + $crossing}]
    set width [expr {$site * ceil($x / $site - 1e-9)}]

    # Rails, and the two VDD rails joined on a crossing column
    foreach y [list 0 $middle $height] {
        paint_box metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
    }
    set strap [template::get crossing_strap]
    Line metal2 $vdd_x 0.005 [expr {$height - 0.005}] [expr {$strap + 0.03}]
    foreach y [list 0.115 [expr {$height - 0.115}]] {
        Via via1 $vdd_x $y
    }

    # NWell over both PMOS rows
    set side [template::get nwell_side]
    set bottom [template::get nwell_bottom]
    set top [template::get nwell_top]
    paint_box nwell -$side [expr {$middle + $bottom}] [expr {$width + $side}] [expr {$middle + $top}]
    paint_box nwell -$side [expr {$middle - $top}] [expr {$width + $side}] [expr {$middle - $bottom}]

    # Spine tracks over the whole slice
    foreach y [concat $ckp_tracks $ckn_tracks] {
        Run metal3 $y 0 $width 0.20 0
    }

    # CK on its crossing column to both local tracks, then to the first
    # inverter in the upper row and CKN's last stage in the lower row
    Line metal2 $ck_x [expr {$lower_track - 0.145}] [expr {$upper_track + 0.145}] $strap
    Stack $ck_x $lower_track 2
    Stack $ck_x $upper_track 2
    set gates [Gates $a_n $a_p $upper_track]
    Run metal3 $upper_track [expr {$ck_x - 0.145}] [expr {[tcl::mathfunc::max {*}$gates] + 0.145}] 0.21 0
    set gates [Gates $n_n $n_p $lower_track]
    Run metal3 $lower_track [expr {$ck_x - 0.145}] [expr {[tcl::mathfunc::max {*}$gates] + 0.145}] 0.21 0

    # CKB from the first inverter's drains to the gates of CKP's last stage
    Bus [dict get $a_n D] $ckb_x
    Bus [dict get $a_p D] $ckb_x
    lassign [Centre [dict get $a_n D]] - low
    lassign [Centre [dict get $a_p D]] - high
    Line metal2 $ckb_x [expr {$low - 0.15}] [expr {$high + 0.15}]
    Stack $ckb_x $upper_track 2
    set gates [Gates $p_n $p_p $upper_track]
    foreach layer {metal2 metal3} {
        Run $layer $upper_track [expr {$ckb_x - 0.145}] [expr {[tcl::mathfunc::max {*}$gates] + 0.145}] 0.21 0
    }

    # Each phase's drains on its crossing column, which reaches its
    # tracks in both rows
    foreach phase {CKP CKN} column [list $ckp_x $ckn_x] nmos [list $p_n $n_n] pmos [list $p_p $n_p] \
            tracks [list $ckp_tracks $ckn_tracks] {
        set ends $tracks
        foreach device [list $nmos $pmos] {
            lassign [dict get $device D] layer x1 y1 x2 y2
            if {$y2 - $y1 > 0.5} {
                # A crossing strap: carry it to the column on the rail's row
                paint_box metal2 $x1 [expr {($y1 + $y2) / 2 - 0.15}] [expr {$column + 0.10}] [expr {($y1 + $y2) / 2 + 0.15}]
                lappend ends [expr {($y1 + $y2) / 2}]
            } else {
                lappend ends {*}[Bus [dict get $device D] $column]
            }
        }
        Line metal2 $column [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] $strap
        foreach y $tracks {
            Via via2 $column $y
        }
    }

    # Ports
    set pins [dict create \
        CK [list metal3 [expr {$ck_x + 0.145}] [expr {$upper_track - 0.10}] [expr {$ck_x + 0.445}] [expr {$upper_track + 0.10}]] \
        CKP [list metal3 0 [expr {[lindex $ckp_tracks 1] - 0.10}] $width [expr {[lindex $ckp_tracks 1] + 0.10}]] \
        CKN [list metal3 0 [expr {[lindex $ckn_tracks 1] - 0.10}] $width [expr {[lindex $ckn_tracks 1] + 0.10}]] \
        VDD [list metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]] \
        VSS [list metal1 0 [expr {$middle - $rail_half}] $width [expr {$middle + $rail_half}]]]
    dict for {name shape} $pins {
        label_box $name {*}$shape
    }
    set_boundary $width $height

    # Keep the crossing columns for the abstract, which marks them as OBS
    property crossings $crossings
    return [dict create width_um $width height_um $height pins $pins crossings $crossings]
}

proc uctile::ckdrv {style drive} {
    uctile::ckdrv::draw $style $drive
}
