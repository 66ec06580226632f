# Bit slice uctile_dff

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval uctile::dff {
    namespace path ::uctile
    # Device columns from left to right. Each strip is the pair of nets
    # of its NMOS and PMOS contact strips; each gate is the NMOS gate net,
    # the PMOS gate net, the width and options. A net of - leaves that row
    # without a device there. Option low puts the PMOS device at the
    # bottom of its band, under an empty stretch of the PMOS row, on the
    # strips listed under low. Option pad names the rows whose gate
    # contact the generator draws (by default the NMOS one, or the PMOS
    # one of a gate with no NMOS device); any other contact is in wiring.
    variable chains {
        slice {
            strips {{M M} {VSS VDD} {MN VDD} {MB MB} {NC PC} {G G} {NC VDD}
                {VSS -} {SC -} {S PC} {SN S} {VSS VDD} {Q Q}}
            gates {{MB MB 0.30 pad {}} {D - 0.30} {G G 0.30} {M D 0.30 pad {}} {- - 0.30}
                {MB MB 0.30 pad {}} {CK CK 0.15 low} {CK CK 0.15 low} {M - 0.30}
                {Q Q 0.30 pad p} {G G 0.30 pad {}} {S S 0.30 pad p}}
            low {G VDD PC}
        }
    }

    # Left edge of the first strip, and the Activ gap between the chains.
    # The first strip starts 0.57 in so that the Q strip, the last one,
    # lies on a site centre under the Q pin.
    variable first_strip 0.57
    variable chain_gap 0.21

    # Generator settings shared by every device
    variable device_parameters {l 0.13 nf 1 m 1 guard 0 conn_gates 0
        full_metal 1 doports 0 viasrc 0 viadrn 0 viagate 0 gate_to_diffcont 0.19}

    # Contact strip and the gate pitch a device adds to its chain
    variable strip 0.30
    variable pitch {0.15 0.57 0.30 0.51}

    # The low devices sit this far right of their columns, so that their
    # Activ keeps Gat.d from the gate line of the column on their left
    variable low_shift 0.03

    # Gate contacts drawn off the generator's rows are offset by this much
    # where the gate sits between two vertical lines (a name ending in +)
    variable contact_offset 0.135

    # Wiring levels between the gate contact rows t1 and t3, which the
    # spacing rules fix once the columns are set (um)
    variable levels {a {t1 0.18} m {t1 0.34} w {l -0.09} v {l 0.09}
        x {t3 -0.25} e {t3 -0.18} f {p -0.21}}

    # Wiring by net: a metal entry, with its width if not the least, is
    # a path of points; a via entry lists its points, each with the long
    # side (h or v) of its landing pads below and above (one letter for
    # both) and, as a third letter, the side (u or d) to which the pad
    # below grows to the least area; a contact entry lists gate contacts
    # with the row of the gate; an area entry lists strips of a net with
    # no wiring, whose Metal1 grows to the least area toward the rail. A
    # point is a column (s strip, l low strip, g gate, d the D pin) and a
    # level.
    variable wiring {
        NC {
            metal2 {s4 n s6 n}
            via1 {s4 n hhd s6 n hhu}
        }
        M {
            metal2 {s0 n s0 p}
            via1 {s0 n hhu s0 p hhu s0 w h s9 v v}
            metal3 {s0 x s9 x}
            via2 {s0 x h s9 x v}
            {metal2 0.29} {s9 v s9 x}
            contact {g3 m n}
            metal1 {s0 w g3 w g3 m}
            metal1 {g8 t1 s9 t1 s9 v}
        }
        G {
            metal1 {g2 t1 s5 t1}
            metal1 {s5 n s5 p}
            metal1 {s5 w l6 w}
            via1 {l6 w h s10 a h}
            metal2 {l6 w l8 w l8 a s10 a}
            {metal1 0.29} {s10 a s10 w}
            metal1 {s10 w g10 w}
            contact {g10 w p}
        }
        MB {
            metal2 {s3 n s3 p}
            via1 {s3 n hhd s3 p hvu s1 x v s6 e hhu}
            contact {g0 x p g5+ e p}
            metal1 {g0 x s1 x}
            metal1 {g5+ e s6 e}
            metal2 {s1 x s1 f s3 f}
            metal2 {s3 x s6 x s6 e}
        }
        D {
            via1 {g1 t1 h s2 x h}
            {metal1 0.21} {s1 t1 g1 t1}
            metal2 {g1 t1 d t1 d x s2 x}
            contact {g3 x p}
            metal1 {s2 x g3 x}
        }
        S {
            via1 {s9 n hhd s11 t3 hv s10 p hhu}
            metal2 {s9 n s11 n s11 p s10 p}
            metal1 {s11 t3 g11 t3}
        }
        Q {
            metal2 {s12 n s12 p}
            via1 {s12 n hhu s12 p hhu s10 e h}
            metal1 {g9 t3 s10 t3 s10 e}
            via2 {s10 x h s12 x h}
            {metal2 0.29} {s10 v s10 e}
            metal3 {s10 x s12 x}
        }
        MN {
            area {s2 n}
        }
        SC {
            area {s8 n}
        }
        SN {
            area {s10 n}
        }
        PC {
            via1 {s4 p hhu s9 p hhu l8 p h}
            metal2 {s4 p s9 p}
            {metal1 0.26} {l8 l l8 p}
        }
    }
}

# Place the chains and return every strip and gate as kind, x, row, net
# and number, where row is n, p or l for the low PMOS devices. Gates are
# numbered from 0 across the slice, and so are strips, where strip i is
# the left strip of gate i in its chain.
proc uctile::dff::Devices {owner rows} {
    variable chains
    variable first_strip
    variable chain_gap
    variable device_parameters
    variable strip
    variable pitch
    variable low_shift
    namespace upvar ::uctile gate_contact_reach reach poly_end_cap cap well_enclosure well
    set x $first_strip
    set columns {}
    set index 0
    set strip_index 0
    foreach {name chain} $chains {
        set strips [dict get $chain strips]
        set low [expr {[dict exists $chain low] ? [dict get $chain low] : {}}]
        set position 0
        foreach gate [dict get $chain gates] {
            set options [lassign $gate nnet pnet width]
            set sunk [expr {[lindex $options 0] eq "low"}]
            set pads [expr {$nnet eq "-" ? "p" : "n"}]
            foreach {key value} [lrange $options $sunk end] {
                if {$key eq "pad"} {
                    set pads $value
                }
            }
            set step [dict get $pitch $width]
            set gate_x [expr {$x + $step / 2 + $strip / 2}]
            foreach type {nmos pmos} net [list $nnet $pnet] side {0 1} {
                if {$net eq "-"} {
                    continue
                }
                set row [string index $type 0]
                set centre [dict get $rows $type]
                set nets [lmap pair [lrange $strips $position $position+1] {lindex $pair $side}]
                set shift 0
                if {$type eq "pmos" && $sunk} {
                    set row l
                    set centre [dict get $rows low]
                    set nets [lrange $low 0 1]
                    set low [lrange $low 1 end]
                    set shift $low_shift
                }

                # Data gates get the generator's contact on the middle side
                # where pad names their row; clock gates get none
                set contacts [dict create topc 0 botc 0]
                if {$net ne "CK" && $row in [split $pads {}]} {
                    dict set contacts [expr {$type eq "nmos" ? "topc" : "botc"}] 1
                }

                # Lower-left corner of the generated cell
                set bottom [expr {$centre - $width / 2 - $cap}]
                if {[dict get $contacts botc]} {
                    set bottom [expr {min($bottom, $centre - $strip / 2 - $reach)}]
                }
                set left [expr {$x + $shift}]
                if {$type eq "pmos"} {
                    set bottom [expr {min($bottom, $centre - $strip / 2 - $well)}]
                    set left [expr {$left - $well}]
                }
                ::uctile::place_device $owner [format %s%02d $row $index] $type \
                    $left $bottom [dict merge $device_parameters [dict create w $width] $contacts]
                foreach strip_net $nets offset [list 0 $step] number [list $strip_index [expr {$strip_index + 1}]] {
                    lappend columns [list strip [expr {$x + $shift + $offset + $strip / 2}] $row $strip_net $number]
                }
                lappend columns [list gate [expr {$gate_x + $shift}] $row $net $index]
            }
            set x [expr {$x + $step}]
            incr position
            incr index
            incr strip_index
        }
        set x [expr {$x + $strip + $chain_gap}]
        incr strip_index
    }
    return [lsort -unique $columns]
}

# Draw the slice into the edit cell
proc uctile::dff::draw {} {
    namespace upvar ::uctile strip_metal strip_metal gate_contact_reach reach metal_space space
    variable strip
    variable levels
    variable wiring
    variable contact_offset
    set owner [cellname list window]
    set site [::uctile::template::get site]
    set width [expr {[::uctile::template::get bit_pitch_sites] * $site}]
    set height [::uctile::template::get slice_height]
    set rail_half [expr {[::uctile::template::get rail_width] / 2.0}]
    set vdd [::uctile::template::get vdd_y]
    set ck_y [dict get [::uctile::template::get spine_tracks] CK]
    set tracks [::uctile::template::get pin_tracks]

    # Rows: NMOS and PMOS at the top of their bands, and the low PMOS
    # devices at the bottom of theirs, nearest the NMOS clock gates
    set half [expr {$strip / 2}]
    set nrow [expr {[::uctile::template::get nmos_band_top] - $half}]
    set prow [expr {[::uctile::template::get pmos_band_top] - $half}]
    set lrow [expr {[::uctile::template::get pmos_band_bottom] + $half}]
    set rows [dict create nmos $nrow pmos $prow low $lrow]

    # Devices, and the x of every column by net and by name
    set at [dict create]
    set xs [dict create d [dict get $tracks D] q [dict get $tracks Q]]
    foreach column [Devices $owner $rows] {
        lassign $column kind x row net position
        dict lappend at $kind:$net:$row $x
        set name [expr {$kind eq "gate" ? "g" : ($row eq "l" ? "l" : "s")}]$position
        if {$kind ne "gate" || $row ne "l"} {
            dict set xs $name $x
        }
        if {$kind eq "gate" && $row ne "l"} {
            dict set xs $name+ [expr {$x + $contact_offset}]
        }
    }

    # Levels: the rows, the generator's gate contact rows and the wiring
    # levels between them
    set nactiv_top [expr {$nrow + $half}]
    set pactiv_bottom [expr {$prow - $half}]
    set ys [dict create n $nrow p $prow l $lrow \
        t1 [expr {$nactiv_top + $reach - 0.15}] t3 [expr {$pactiv_bottom - $reach + 0.15}]]
    dict for {name offset} $levels {
        dict set ys $name [expr {[dict get $ys [lindex $offset 0]] + [lindex $offset 1]}]
    }

    # Rails and their straps; the strap between the clock gates keeps
    # clear of the clock contact on its left
    paint_box metal1 0 -$rail_half $width $rail_half
    paint_box metal1 0 [expr {$vdd - $rail_half}] $width [expr {$vdd + $rail_half}]
    set ck [dict get $at gate:CK:n]
    set ck_low [dict get $at gate:CK:l]
    set half_strip [expr {$strip_metal / 2}]
    foreach x [dict get $at strip:VSS:n] {
        if {$x > [lindex $ck 0] && $x < [lindex $ck 1]} {
            set low [expr {[lindex $ck 0] + 0.15 + $space}]
            paint_box metal1 $low 0 [expr {$low + 0.16}] [expr {$nrow + 0.08}]
        } else {
            paint_box metal1 [expr {$x - $half_strip}] 0 [expr {$x + $half_strip}] $nrow
        }
    }
    foreach row {p l} {
        foreach x [dict get $at strip:VDD:$row] {
            paint_box metal1 [expr {$x - $half_strip}] [dict get $ys $row] [expr {$x + $half_strip}] $vdd
        }
    }

    # Taps under the rails
    set tap_x [expr {$width / 2.0}]
    tap_island psd psc $tap_x 0
    tap_island nsd nsc $tap_x $vdd

    # NWell over the PMOS rows and the ntap
    set side [::uctile::template::get nwell_side]
    paint_box nwell -$side [::uctile::template::get nwell_bottom] [expr {$width + $side}] [::uctile::template::get nwell_top]

    # Shared gates: one poly line between the rows
    foreach key [dict keys $at gate:*:n] {
        set net [lindex [split $key :] 1]
        if {![dict exists $at gate:$net:p]} {
            continue
        }
        foreach x [dict get $at $key] {
            if {$x in [dict get $at gate:$net:p]} {
                paint_box poly [expr {$x - 0.065}] $nactiv_top [expr {$x + 0.065}] $pactiv_bottom
            }
        }
    }

    # Clock: the spine, a poly line from each NMOS clock gate to a bar
    # under the low devices and on to the low gate above, and one contact
    # under the first NMOS clock gate with its vias stacked on the spine
    paint_box metal3 0 [expr {$ck_y - 0.10}] $width [expr {$ck_y + 0.10}]
    set bar [expr {$lrow - $half - 0.07}]
    foreach x $ck x_low $ck_low {
        paint_box poly [expr {$x - 0.065}] $nactiv_top [expr {$x + 0.065}] $bar
        paint_box poly [expr {$x_low - 0.065}] [expr {$bar - 0.13}] [expr {$x_low + 0.065}] [expr {$lrow - 0.075}]
    }
    paint_box poly [expr {[lindex $ck 0] - 0.065}] [expr {$bar - 0.13}] [expr {[lindex $ck_low 1] + 0.065}] $bar
    set x [lindex $ck 0]
    paint_box poly [expr {$x - 0.065}] $ck_y [expr {$x + 0.065}] $nrow
    Contact $x $ck_y
    paint_box metal1 [expr {$x - 0.15}] [expr {$ck_y - 0.15}] [expr {$x + 0.15}] [expr {$ck_y + 0.15}]
    Via {via1} $x $ck_y
    paint_box metal2 [expr {$x - 0.19}] [expr {$ck_y - 0.26}] [expr {$x + 0.19}] [expr {$ck_y + 0.12}]
    Via {via2} $x $ck_y

    # Wiring
    foreach {net entries} $wiring {
        foreach {kind points} $entries {
            switch -glob $kind {
                metal* {
                    set path [lmap {column level} $points {list [dict get $xs $column] [dict get $ys $level]}]
                    Wire {*}$kind $path
                }
                via* {
                    foreach {column level long} $points {
                        Landing $kind [dict get $xs $column] [dict get $ys $level] $long
                    }
                }
                area {
                    foreach {column level} $points {
                        set x [dict get $xs $column]
                        set y [dict get $ys $level]
                        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.22}] [expr {$x + 0.15}] [expr {$y + 0.08}]
                    }
                }
                contact {
                    foreach {column level row} $points {
                        set y [dict get $ys $level]
                        set gate [dict get $xs [string trimright $column +]]
                        set from [expr {$row eq "n" ? $nactiv_top : $pactiv_bottom}]
                        paint_box poly [expr {$gate - 0.065}] [expr {min($y, $from)}] [expr {$gate + 0.065}] [expr {max($y, $from)}]
                        Contact [dict get $xs $column] $y
                    }
                }
            }
        }
    }

    # Ports in the schematic's order
    variable pins
    set d [dict get $xs d]
    set q [dict get $xs q]
    set pins [dict create \
        D [list metal2 [expr {$d - 0.10}] [dict get $ys t1] [expr {$d + 0.10}] [dict get $ys x]] \
        CK [list metal3 0 [expr {$ck_y - 0.10}] $width [expr {$ck_y + 0.10}]] \
        Q [list metal2 [expr {$q - 0.10}] $nrow [expr {$q + 0.10}] $prow] \
        VDD [list metal1 0 [expr {$vdd - $rail_half}] $width [expr {$vdd + $rail_half}]] \
        VSS [list metal1 0 -$rail_half $width $rail_half]]
    dict for {name shape} $pins {
        label_box $name {*}$shape
    }
    set_boundary $width $height
    return [dict create width_um $width height_um $height pins $pins]
}

# Paint a path of a metal through a list of points, squared at its ends
proc uctile::dff::Wire {layer args} {
    set points [lindex $args end]
    set width [expr {[llength $args] > 1 ? [lindex $args 0] : ($layer eq "metal1" ? 0.16 : 0.20)}]
    set half [expr {$width / 2}]
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lassign $from x1 y1
        lassign $to x2 y2
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Paint a via with the least landing on the metal below and above, long
# in x (h) or in y (v)
proc uctile::dff::Landing {via x y long} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $via]
    if {[string length $long] == 1} {
        set long $long$long
    }
    set grow [string index $long 2]
    foreach layer $layers short [expr {$via eq "via1" ? {0.105 0.10} : {0.10 0.10}}] side [split [string range $long 0 1] {}] {
        set dx [expr {$side eq "h" ? 0.145 : $short}]
        set dy [expr {$side eq "h" ? $short : 0.145}]
        set low [expr {$y - $dy}]
        set high [expr {$y + $dy}]
        if {$grow ne "" && $layer eq "metal1"} {
            set extra [expr {$::uctile::min_metal_area / (2 * $dx) - 2 * $dy + 0.005}]
            if {$grow eq "u"} {
                set high [expr {$high + $extra}]
            } else {
                set low [expr {$low - $extra}]
            }
        }
        paint_box $layer [expr {$x - $dx}] $low [expr {$x + $dx}] $high
    }
    Via [list $via] $x $y
}

# Poly contact on a gate, with its poly pad and the least Metal1
proc uctile::dff::Contact {x y} {
    set c [expr {$::uctile::contact / 2}]
    paint_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_box pc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    paint_box metal1 [expr {$x - $c - 0.05}] [expr {$y - $c}] [expr {$x + $c + 0.05}] [expr {$y + $c}]
}

proc uctile::dff {} {
    uctile::dff::draw
}
