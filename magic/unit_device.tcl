# Unit device drawing

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $uctile::here formulas.tcl]

namespace eval uctile {

    # Check the request before anything is drawn, and return W, L, the
    # unit count, d and the finger width as numbers
    proc check_request {type W L units d style} {
        variable min_d
        variable max_length
        variable min_finger
        variable generator_grid
        if {$type ni {nmos pmos}} {
            error "unit_device: unknown type '$type', expected nmos or pmos"
        }
        if {$style ni {finger tiled}} {
            error "unit_device: unknown style '$style', expected finger or tiled"
        }
        set width [number unit_device W $W positive]
        set length [number unit_device L $L positive]
        set count [number unit_device "unit count" $units count]
        set distance [number unit_device d $d positive]
        set finger [formulas::finger_width $width $count]
        set fingers "(W $W over [expr {2 * $count}] fingers)"

        # Refuse a finger that no slice band can hold. This also keeps a
        # huge W from reaching Magic, which crashes past its coordinate
        # limit.
        set band [expr {[template::get ${type}_band_top] - [template::get ${type}_band_bottom]}]
        if {$finger > $band + 1e-9} {
            set name [string toupper $type]
            error "unit_device: finger width $finger $fingers is longer than the $name band of [format %g $band] um (${type}_band_bottom to ${type}_band_top of the template)"
        }
        set kit_file libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json
        foreach {name value given least reason most limit} [list \
                L $length $L 0.13 "the kit's least L" \
                    $max_length "the kit's largest L for sg13_lv_nmos and sg13_lv_pmos (nmos_maxL and pmos_maxL in $kit_file)" \
                d $distance $d $min_d "Cnt.f" \
                    [template::get largest_d] "largest_d of the template, [template::reason largest_d]" \
                "finger width" $finger $finger $min_finger "where the generator dogbones its contacts" \
                    {} {}] {
            if {$value < $least - 1e-9} {
                error "unit_device: $name $given is under $least um, $reason"
            }
            if {$most ne "" && $value > $most + 1e-9} {
                error "unit_device: $name $given is over $most um, $limit"
            }
            set where [expr {$name eq "finger width" ? " $fingers" : ""}]
            if {![on_grid $value]} {
                error "unit_device: $name $given$where is off the 5 nm grid"
            }
            if {![on_grid $value $generator_grid]} {
                error "unit_device: $name $given$where is off the generator's 10 nm grid, which would round it up"
            }
        }

        # Refuse a cell wider than any slice can hold
        set widest [template::get widest_device_cell]
        set cell [dict get [formulas::cell_size $type $width $length $count $distance $style] width_um]
        if {$cell > $widest + 1e-9} {
            error "unit_device: cell width [format %g $cell] um (unit count $count, L $L, d $d) is over $widest um, widest_device_cell of the template, [template::reason widest_device_cell]"
        }
        return [list $width $length $count $distance $finger]
    }

    # Check the options before anything is drawn, and return whether the
    # ports are labelled
    proc check_options {options} {
        if {[catch {llength $options} count] || $count % 2} {
            error "unit_device: options must be a list of names and values, got '$options'"
        }
        set labels 0
        foreach {name value} $options {
            if {$name ne "labels"} {
                error "unit_device: unknown option '$name', expected labels"
            }
            if {![string is boolean -strict $value]} {
                error "unit_device: option labels must be a boolean, got '$value'"
            }
            set labels [expr {$value ? 1 : 0}]
        }
        return $labels
    }

    # Place one generator device with its rail-side Activ edge at edge_y
    proc place_band {owner instance type finger L fingers d x0 edge_y side} {
        variable contact
        variable poly_end_cap
        variable gate_contact_reach
        variable well_enclosure
        set outer [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set parameters [dict create w $finger l $L nf $fingers m 1 \
            guard 0 conn_gates 1 full_metal 1 doports 0 \
            viasrc 0 viadrn 0 viagate 0 \
            gate_to_diffcont [expr {$d + $contact / 2.0}] {*}$outer]
        # The PMOS generator wraps its Activ in its own NWell, which sets
        # the corner of the cell it draws.
        set well [expr {$type eq "pmos" ? $well_enclosure : 0.0}]
        set rail_end [expr {max($poly_end_cap, $well)}]
        if {$side > 0} {
            set y0 [expr {$edge_y - $rail_end}]
        } else {
            set y0 [expr {$edge_y - $finger - $gate_contact_reach}]
        }
        set placed [place_device $owner $instance $type [expr {$x0 - $well}] $y0 $parameters]

        # Hold the generator to the geometry the formulas assume
        set height [expr {[lindex $placed 3] - [lindex $placed 1]}]
        set expected [expr {$finger + $rail_end + $gate_contact_reach}]
        if {abs($height - $expected) > 1e-6} {
            error "unit_device: generator drew a device $height um high, expected $expected"
        }
    }
}

# Draw a finger or tiled device into the edit cell
proc uctile::unit_device {type W L units d style {options {}}} {
    variable contact
    variable contact_enclosure
    variable strip_metal
    variable via
    variable via_end
    variable metal_space
    variable bus_height
    variable via_edge
    variable min_metal_area
    variable min_metal2_area
    variable activ_space
    variable gate_bar_gap
    variable gate_bar_width
    set labels [check_options $options]
    lassign [check_request $type $W $L $units $d $style] W L units d finger
    set owner [cellname list window]

    set pitch [expr {$L + 2 * $d + $contact}]
    set strip_x0 [expr {$contact_enclosure + $contact / 2.0}]
    set band_edge [template::get band_from_rail]
    set rail_half [expr {[template::get rail_width] / 2.0}]
    set tap_half [template::get tap_half_height]
    set halo [template::get rail_halo]
    set site [template::get site]
    set margin [template::get device_end_margin]
    set crossing [template::get crossing_width]
    set strap [template::get crossing_strap]
    set tapdiff [expr {$type eq "nmos" ? "psd" : "nsd"}]
    set tapcontact [expr {$type eq "nmos" ? "psc" : "nsc"}]

    # Split the units into bands, NMOS above the rail first
    set bands {}
    foreach count [formulas::bands $type $units $style] side {1 -1} {
        if {$count ne ""} {
            lappend bands [list [expr {$type eq "nmos" ? $side : -1}] $count]
        }
    }

    # Size the cell on whole sites
    set widest 0
    foreach band $bands {
        set widest [expr {max($widest, [lindex $band 1])}]
    }
    set activ_length [expr {2 * $widest * $pitch + $contact + 2 * $contact_enclosure}]
    set core [expr {$site * ceil(($activ_length + 2 * $margin) / $site - 1e-9)}]
    set crossings [expr {[llength $bands] > 1 ? 1 : 0}]
    set left [expr {$crossings * $crossing}]
    set right [expr {$left + $core + $crossings * $crossing}]
    set x0 [expr {$left + ($core - $activ_length) / 2.0}]
    set x0 [expr {[template::get grid] * round($x0 / [template::get grid])}]

    # Draw the rail
    paint_box metal1 0 -$rail_half $right $rail_half

    # Draw each band with its straps and drain bus
    set gate_ends {}
    set bus_ends {}
    foreach band $bands {
        lassign $band side count
        set fingers [expr {2 * $count}]
        place_band $owner [expr {$side > 0 ? "upper" : "lower"}] $type $finger $L $fingers $d $x0 [expr {$side * $band_edge}] $side
        set near [expr {$side * $band_edge}]
        set far [expr {$side * ($band_edge + $finger)}]
        set strip_near [expr {$near + $side * $contact_enclosure}]
        set strip_far [expr {$far - $side * $contact_enclosure}]

        # Strap every source strip to the rail
        for {set strip 0} {$strip <= $fingers} {incr strip 2} {
            set x [expr {$x0 + $strip_x0 + $strip * $pitch}]
            paint_box metal1 [expr {$x - $strip_metal / 2}] 0 [expr {$x + $strip_metal / 2}] $strip_near
        }

        # Join the drain strips on Metal2 outside the rail halo
        set middle [expr {$side * (($near + $far) / 2.0)}]
        set bus_low [expr {max($halo, $middle - $bus_height / 2)}]
        set via_low [expr {$bus_low + ($bus_height - $via) / 2}]
        set via_high [expr {$via_low + $via}]

        # Each drain gets a Metal1 pad as wide as Via1 with its end caps,
        # at least M1.d in area, kept M1.b from the rail and the gate bar.
        set pad_half [expr {$via / 2 + $via_end}]
        set pad_floor [expr {$rail_half + $metal_space}]
        set pad_ceiling [expr {abs($far) + $gate_bar_gap - $metal_space}]
        set pad_low [expr {$via_low - $via_edge}]
        set pad_high [expr {$via_high + $via_edge}]
        set pad_height [expr {$min_metal_area / (2 * $pad_half)}]
        if {$pad_high - $pad_low < $pad_height} {
            set pad_low [expr {max($pad_floor, $pad_high - $pad_height)}]
            set pad_high [expr {max($pad_high, $pad_low + $pad_height)}]
        }
        set pad_low [snap_up $pad_low]
        set pad_high [snap_up $pad_high]
        if {$pad_low < $pad_floor - 1e-9 || $pad_high > $pad_ceiling + 1e-9} {
            error "unit_device: finger $finger leaves no room for a drain Via1"
        }
        set first_drain [expr {$x0 + $strip_x0 + $pitch}]
        set last_drain [expr {$x0 + $strip_x0 + ($fingers - 1) * $pitch}]
        for {set strip 1} {$strip < $fingers} {incr strip 2} {
            set x [expr {$x0 + $strip_x0 + $strip * $pitch}]
            paint_side $side metal1 [expr {$x - $pad_half}] $pad_low [expr {$x + $pad_half}] $pad_high
            paint_side $side metal2 [expr {$x - $pad_half}] $bus_low [expr {$x + $pad_half}] [expr {$bus_low + $bus_height}]
            paint_side $side via1 [expr {$x - $via / 2}] $via_low [expr {$x + $via / 2}] $via_high
        }
        set bus_left [expr {$first_drain - $pad_half}]
        set bus_right [expr {$crossings ? $right - ($crossing - $strap) / 2.0 : $last_drain + $pad_half}]
        set bus_right [snap_up [expr {max($bus_right, $bus_left + $min_metal2_area / $bus_height)}]]
        paint_side $side metal2 $bus_left $bus_low $bus_right [expr {$bus_low + $bus_height}]
        lappend bus_ends [lsort -real [list [expr {$side * $bus_low}] [expr {$side * ($bus_low + $bus_height)}]]]

        # Find the gate bar the generator drew
        set bar_inner [expr {$far + $side * $gate_bar_gap}]
        set bar_outer [expr {$far + $side * ($gate_bar_gap + $gate_bar_width)}]
        lappend gate_ends [list [expr {min($bar_inner, $bar_outer)}] [expr {max($bar_inner, $bar_outer)}]]

        # Cover the PMOS and its taps with NWell
        if {$type eq "pmos"} {
            set well_side [template::get nwell_side]
            set well_cap [expr {[template::get nwell_top] - [template::get vdd_y]}]
            paint_box nwell -$well_side [expr {$far - 0.31}] [expr {$right + $well_side}] $well_cap
        }

        # Lay the taps under the rail
        if {$style eq "finger"} {
            set tap_left [expr {$x0}]
            set tap_right [expr {$x0 + $activ_length}]
            paint_box $tapdiff $tap_left -$tap_half $tap_right $tap_half
            paint_box $tapcontact [expr {$tap_left + $contact_enclosure}] [expr {-$contact / 2}] \
                [expr {$tap_right - $contact_enclosure}] [expr {$contact / 2}]
        } else {
            # Keep the end islands over the device and join any that
            # come closer than Act.b.
            set island [template::get tap_island_width]
            set islands {}
            for {set strip 0} {$strip <= $fingers} {incr strip 2} {
                set x [expr {$x0 + $strip_x0 + $strip * $pitch}]
                set x [expr {min(max($x, $x0 + $island / 2), $x0 + $activ_length - $island / 2)}]
                set piece [list [expr {$x - $island / 2}] [expr {$x + $island / 2}]]
                if {[llength $islands] && [lindex $piece 0] - [lindex $islands end 1] < $activ_space - 1e-9} {
                    lset islands end 1 [lindex $piece 1]
                } else {
                    lappend islands $piece
                }
            }
            foreach piece $islands {
                lassign $piece low high
                paint_box $tapdiff $low -$tap_half $high $tap_half
                foreach x [list [expr {$low + $contact_enclosure}] [expr {$high - $contact_enclosure - $contact}]] {
                    paint_box $tapcontact $x [expr {-$contact / 2}] [expr {$x + $contact}] [expr {$contact / 2}]
                }
            }
        }
    }

    # Cross the rail with gate and drain straps
    set pins {}
    if {$crossings} {
        set gate_x [expr {$crossing / 2.0}]
        set drain_x [expr {$right - $crossing / 2.0}]
        set side 1
        foreach ends $gate_ends {
            set inner [expr {$side > 0 ? [lindex $ends 0] : -[lindex $ends 1]}]
            paint_side $side metal1 [expr {$gate_x - $strap / 2}] $inner [expr {$x0 + $strip_x0 + $pitch}] [expr {$inner + $gate_bar_width}]
            paint_side $side metal1 [expr {$gate_x - $strap / 2}] $inner [expr {$gate_x + $strap / 2}] [expr {$inner + $via + 2 * $via_end}]
            paint_side $side via1 [expr {$gate_x - $via / 2}] [expr {$inner + $via_end}] [expr {$gate_x + $via / 2}] [expr {$inner + $via_end + $via}]
            set side -1
        }
        set gate_top [expr {[lindex $gate_ends 0 0] + $via + 2 * $via_end}]
        set gate_bottom [expr {[lindex $gate_ends 1 1] - $via - 2 * $via_end}]
        paint_box metal2 [expr {$gate_x - $strap / 2}] $gate_bottom [expr {$gate_x + $strap / 2}] $gate_top
        set drain_top [lindex $bus_ends 0 1]
        set drain_bottom [lindex $bus_ends 1 0]
        paint_box metal2 [expr {$drain_x - $strap / 2}] $drain_bottom [expr {$drain_x + $strap / 2}] $drain_top
        dict set pins G [list metal2 [expr {$gate_x - $strap / 2}] $gate_bottom [expr {$gate_x + $strap / 2}] $gate_top]
        dict set pins D [list metal2 [expr {$drain_x - $strap / 2}] $drain_bottom [expr {$drain_x + $strap / 2}] $drain_top]
    } else {
        lassign [lindex $gate_ends 0] low high
        dict set pins G [list metal1 [expr {$x0 + $strip_x0 + $pitch}] $low [expr {$x0 + $strip_x0 + 2 * $pitch}] $high]
        lassign [lindex $bus_ends 0] low high
        dict set pins D [list metal2 [expr {$x0 + $strip_x0 + $pitch}] $low [expr {$x0 + $strip_x0 + 2 * $pitch}] $high]
    }
    dict set pins [expr {$type eq "nmos" ? "VSS" : "VDD"}] [list metal1 0 -$rail_half $right $rail_half]

    # Label the ports
    if {$labels} {
        dict for {name shape} $pins {
            label_box $name {*}$shape
        }
    }

    set prediction [formulas::predict $type $W $L $units $d $style]
    dict set prediction finger_um $finger
    dict set prediction rail_um $right
    dict set prediction pins $pins
    return $prediction
}

# Run Magic's DRC on a flattened copy of a cell, so that a generated
# device is judged with the paint around it and not alone, and return
# the count of each rule's errors
proc uctile::flat_drc {name} {
    load $name
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    drc check
    drc catchup
    set errors [dict create]
    foreach {rule boxes} [drc listall why] {
        dict set errors $rule [llength $boxes]
    }
    load $name
    cellname delete ${name}_flat
    return $errors
}
