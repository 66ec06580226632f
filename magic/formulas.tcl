# Unit-device formulas

namespace eval uctile::formulas {
    namespace export finger_width drain_area drain_perimeter \
        paper_finger_area paper_finger_count paper_octagon_width \
        paper_octagon_area paper_octagon_drain_area paper_octagon_array
}

source [file join [file dirname [file normalize [info script]]] number.tcl]

# Check and convert arguments in the caller

proc uctile::formulas::Require {caller kind names} {
    foreach name $names {
        upvar 1 $name value
        set value [::uctile::number $caller $name $value $kind]
    }
}

# Return W/w when it is a whole number, to a relative 1e-9
proc uctile::formulas::Fingers {caller W w} {
    set ratio [expr {$W / $w}]
    set whole [expr {round($ratio)}]
    if {$whole < 1 || abs($ratio - $whole) > 1e-9 * $ratio} {
        error "$caller: W/w must be a whole number of fingers, got [format %.6g $ratio]"
    }
    return $whole
}

# Rectangular unit

proc uctile::formulas::finger_width {W units} {
    Require finger_width positive W
    Require finger_width count units
    return [expr {$W / (2.0 * $units)}]
}

# The default c is the SG13G2 contact size (Cnt.a).
proc uctile::formulas::drain_area {W d {c 0.16}} {
    Require drain_area positive {W c}
    Require drain_area nonnegative d
    return [expr {$W * ($d + $c / 2.0)}]
}

# Refuse an odd finger count because every drain strip lies between two fingers.
proc uctile::formulas::drain_perimeter {W w d {c 0.16}} {
    Require drain_perimeter positive {W w c}
    Require drain_perimeter nonnegative d
    set fingers [Fingers drain_perimeter $W $w]
    if {$fingers % 2} {
        error "drain_perimeter: W/w must be an even number of fingers, got $fingers"
    }
    return [expr {$W + $fingers * (2.0 * $d + $c)}]
}

# Finger type, Appendix of the octagon paper

proc uctile::formulas::paper_finger_area {L W w d S c S1 S2} {
    Require paper_finger_area positive {L W w S c}
    Require paper_finger_area nonnegative {d S1 S2}
    set N [Fingers paper_finger_area $W $w]
    return [expr {(($L + $d + $S + $c) * $N + 2.0 * $S1)
                  * ($w + 2.0 * ($S1 + $S2))}]
}

# Pick the finger count of least area with w inside the width rule
proc uctile::formulas::paper_finger_count {L W d S c S1 S2 wmin wmax} {
    Require paper_finger_count positive {L W S c wmin wmax}
    Require paper_finger_count nonnegative {d S1 S2}
    set first [expr {max(1, int(ceil($W / $wmax - 1e-9)))}]
    set last [expr {int(floor($W / $wmin + 1e-9))}]
    if {$first > $last} {
        error "paper_finger_count: no whole finger count gives w from $wmin to $wmax for W = $W"
    }

    set best {}
    for {set N $first} {$N <= $last} {incr N} {
        set area [paper_finger_area $L $W [expr {$W / $N}] $d $S $c $S1 $S2]
        if {$best eq {} || $area < $bestArea} {
            set best $N
            set bestArea $area
        }
    }
    return $best
}

# Octagon type, section III-B of the octagon paper

proc uctile::formulas::paper_octagon_width {d c} {
    Require paper_octagon_width positive c
    Require paper_octagon_width nonnegative d
    return [expr {(16.0 * $d + 8.0 * $c) / (1.0 + sqrt(2.0))}]
}

proc uctile::formulas::paper_octagon_area {L d S c S1 M N} {
    Require paper_octagon_area positive {L S c}
    Require paper_octagon_area nonnegative {d S1}
    Require paper_octagon_area count {M N}
    set w [paper_octagon_width $d $c]
    set pitch [expr {(1.0 + sqrt(2.0)) / 8.0 * $w + 2.0 * $L + 2.0 * $S}]
    return [expr {($pitch * $N + 2.0 * $S1) * ($pitch * $M + 2.0 * $S1)}]
}

proc uctile::formulas::paper_octagon_drain_area {d c M N} {
    Require paper_octagon_drain_area positive c
    Require paper_octagon_drain_area nonnegative d
    Require paper_octagon_drain_area count {M N}
    set w [paper_octagon_width $d $c]
    return [expr {(1.0 + sqrt(2.0)) / 32.0 * $w * $w * $M * $N}]
}

# Pick the M x N array of least area that holds at least the given cells.
# The area is symmetric in M and N, so only M <= N is tried.
proc uctile::formulas::paper_octagon_array {cells L d S c S1} {
    Require paper_octagon_array count cells
    set best {}
    for {set M 1} {$M <= $cells} {incr M} {
        set N [expr {($cells + $M - 1) / $M}]
        if {$N < $M} {
            break
        }
        set area [paper_octagon_area $L $d $S $c $S1 $M $N]
        if {$best eq {} || $area < $bestArea} {
            set best [list $M $N]
            set bestArea $area
        }
    }
    return $best
}

# Cell drawn by uctile::unit_device

namespace eval uctile::formulas {
    namespace export predict cell_size junction_average drain_cap

    # SG13G2 rule values and generator geometry that the drawn cell follows (um)
    variable sg13 {
        c 0.16
        contact_enclosure 0.07
        gate_contact_reach 0.37
        crossing_pad_reach 0.44
    }
}
source [file join [file dirname [file normalize [info script]]] template.tcl]

# Split the units into the bands that unit_device draws, upper first
proc uctile::formulas::bands {type units style} {
    if {$style eq "tiled" && $type eq "nmos" && $units > 1} {
        set upper [expr {($units + 1) / 2}]
        return [list $upper [expr {$units - $upper}]]
    }
    return [list $units]
}

# Width and height of the cell's bounding box, from eq. (A.1) rewritten:
# along the rail N fingers at the pitch L + d + S + c (S = d here, both
# sides use the generator's one contact distance) with the contact strip
# and its Activ at each end, rounded up to whole sites; across the rail
# the finger w plus the rail side (the rail half and the band distance)
# and the far side (the gate contacts, or the crossing's Via1 pads).
proc uctile::formulas::cell_size {type W L units d style} {
    variable sg13
    Require cell_size positive {W L}
    Require cell_size nonnegative d
    Require cell_size count units
    if {$type ni {nmos pmos} || $style ni {finger tiled}} {
        error "cell_size: unknown type or style '$type' '$style'"
    }
    set c [dict get $sg13 c]
    set w [finger_width $W $units]
    set bands [bands $type $units $style]
    set widest [tcl::mathfunc::max {*}$bands]
    set activ [expr {2 * $widest * ($L + 2 * $d + $c) + $c
                     + 2 * [dict get $sg13 contact_enclosure]}]
    set site [::uctile::template::get site]
    set margin [::uctile::template::get device_end_margin]
    set core [expr {$site * ceil(($activ + 2 * $margin) / $site - 1e-9)}]
    set band [::uctile::template::get band_from_rail]
    if {[llength $bands] > 1} {
        set width [expr {$core + 2 * [::uctile::template::get crossing_width]}]
        set far [expr {max([dict get $sg13 gate_contact_reach], [dict get $sg13 crossing_pad_reach])}]
        set height [expr {2 * ($band + $w + $far)}]
    } elseif {$type eq "nmos"} {
        set width $core
        set height [expr {[::uctile::template::get rail_width] / 2.0 + $band + $w
                          + [dict get $sg13 gate_contact_reach]}]
    } else {
        set width [expr {$core + 2 * [::uctile::template::get nwell_side]}]
        set well [expr {[::uctile::template::get nwell_top] - [::uctile::template::get vdd_y]}]
        set height [expr {$well + $band + $w + [dict get $sg13 gate_contact_reach]}]
    }
    return [dict create width_um $width height_um $height]
}

# Predicted area, drain area and drain perimeter of a unit device
proc uctile::formulas::predict {type W L units d style} {
    variable sg13
    set size [cell_size $type $W $L $units $d $style]
    set w [finger_width $W $units]
    set c [dict get $sg13 c]
    return [dict create \
        area_um2 [expr {[dict get $size width_um] * [dict get $size height_um]}] \
        ad_um2 [drain_area $W $d $c] \
        pd_um [drain_perimeter $W $w $d $c]]
}

# Drain capacitance

# Average junction capacitance over a reverse bias from 0 to V, from the
# depletion charge C0 VBI / (1 - P) ((1 + V/VBI)^(1 - P) - 1) of a
# junction with zero-bias capacitance C0, built-in voltage VBI and grading P
proc uctile::formulas::junction_average {C0 VBI P V} {
    Require junction_average positive {C0 VBI V}
    Require junction_average nonnegative P
    if {$P >= 1} {
        error "junction_average: grading P must be under 1, got $P"
    }
    return [expr {$C0 * $VBI / ((1.0 - $P) * $V) * (pow(1.0 + $V / $VBI, 1.0 - $P) - 1.0)}]
}

# Device drain capacitance (fF) from W, AD and PD and the capacitance per um
# of W, per um2 of AD and per um of STI edge of the kit's device at the same
# corner. The STI edge is PD less the gate edges, as eq. (A.4) and the kit's
# model take it.
proc uctile::formulas::drain_cap {W ad pd coefficients} {
    Require drain_cap positive W
    Require drain_cap nonnegative {ad pd}
    if {$pd < $W - 1e-9} {
        error "drain_cap: PD $pd is shorter than the gate edges W $W"
    }
    foreach key {width_ff_per_um area_ff_per_um2 perimeter_ff_per_um} {
        if {[catch {dict exists $coefficients $key} found] || !$found} {
            error "drain_cap: the coefficients have no $key"
        }
        ::uctile::number drain_cap $key [dict get $coefficients $key]
    }
    set terms [dict create \
        width_ff [expr {$W * [dict get $coefficients width_ff_per_um]}] \
        area_ff [expr {$ad * [dict get $coefficients area_ff_per_um2]}] \
        perimeter_ff [expr {($pd - $W) * [dict get $coefficients perimeter_ff_per_um]}]]
    dict set terms total_ff [tcl::mathop::+ {*}[dict values $terms]]
    return $terms
}
