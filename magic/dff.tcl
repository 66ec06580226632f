# Bit slice uctile_dff

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval uctile::dff {
    namespace path ::uctile
    # Device chains from left to right. Each strip is the pair of nets
    # of its NMOS and PMOS contact strips; each gate is the NMOS gate net,
    # the PMOS gate net and the width. Clock devices stand beside the
    # latch node so that their gate contacts can face the rails.
    variable chains {
        master {
            strips {{DN DN} {VSS VDD} {C1N F1P} {M M} {F1N C1P} {VSS VDD} {MB MB}}
            gates {{D D 0.30} {DN MB 0.30} {CKN CKN 0.15} {CKP CKP 0.15} {MB DN 0.30} {M M 0.30}}
        }
        slave {
            strips {{Q Q} {VSS VDD} {C2N F2P} {S S} {F2N C2P} {VSS VDD} {SB SB}}
            gates {{S S 0.30} {M SB 0.30} {CKP CKP 0.15} {CKN CKN 0.15} {SB M 0.30} {S S 0.30}}
        }
    }

    # Left edge of the first strip, and the Activ gap between the chains
    variable first_strip 0.315
    variable chain_gap 0.21

    # Generator settings shared by every device
    variable device_parameters {l 0.13 nf 1 m 1 guard 0 conn_gates 0
        full_metal 1 doports 0 viasrc 0 viadrn 0 viagate 0 gate_to_diffcont 0.19}

    # Contact strip and the gate pitch a device adds to its chain
    variable strip 0.30
    variable pitch {0.15 0.57 0.30 0.51}
}

# Look up the x of a column by kind, net and row
proc uctile::dff::X {at key {index 0}} {
    if {![dict exists $at $key] || [llength [dict get $at $key]] <= $index} {
        error "dff: no column $key $index"
    }
    lindex [dict get $at $key] $index
}

# Place the chains and return the x of every strip and gate by net
proc uctile::dff::Devices {owner rows} {
    variable chains
    variable first_strip
    variable chain_gap
    variable device_parameters
    variable strip
    variable pitch
    namespace upvar ::uctile gate_contact_reach reach poly_end_cap cap well_enclosure well
    set x $first_strip
    set columns {}
    set index 0
    foreach {name chain} $chains {
        set strips [dict get $chain strips]
        set gates [dict get $chain gates]
        lappend columns [list strip [expr {$x + $strip / 2}] {*}[lindex $strips 0]]
        foreach gate $gates next [lrange $strips 1 end] {
            lassign $gate nnet pnet width
            set step [dict get $pitch $width]
            set gate_x [expr {$x + $step / 2 + $strip / 2}]
            set clock [expr {$nnet in {CKP CKN}}]
            set shared [expr {$nnet eq $pnet}]
            foreach type {nmos pmos} net [list $nnet $pnet] {
                set centre [dict get $rows $type]

                # Clock pads face the rail, data pads face the middle; a
                # shared gate needs one pad, on the NMOS
                set toward_rail [expr {$type eq "nmos" ? "botc" : "topc"}]
                set toward_middle [expr {$type eq "nmos" ? "topc" : "botc"}]
                set pads [dict create topc 0 botc 0]
                if {$clock && ($type eq "nmos") == ($nnet eq "CKN")} {
                    dict set pads $toward_rail 1
                } elseif {!$clock && (!$shared || $type eq "nmos")} {
                    dict set pads $toward_middle 1
                }

                # Lower-left corner of the generated cell
                set bottom [expr {$centre - $width / 2 - $cap}]
                if {[dict get $pads botc]} {
                    set bottom [expr {min($bottom, $centre - $strip / 2 - $reach)}]
                }
                set left $x
                if {$type eq "pmos"} {
                    set bottom [expr {min($bottom, $centre - $strip / 2 - $well)}]
                    set left [expr {$x - $well}]
                }
                ::uctile::place_device $owner [format %s%02d [string index $type 0] $index] $type \
                    $left $bottom [dict merge $device_parameters [dict create w $width] $pads]
            }
            lappend columns [list gate $gate_x $nnet $pnet $width]
            lappend columns [list strip [expr {$x + $step + $strip / 2}] {*}$next]
            set x [expr {$x + $step}]
            incr index
        }
        set x [expr {$x + $strip + $chain_gap}]
    }
    return $columns
}

# Draw the slice into the edit cell
proc uctile::dff::draw {} {
    namespace upvar ::uctile strip_metal strip_metal
    set owner [cellname list window]
    set site [::uctile::template::get site]
    set width [expr {[::uctile::template::get bit_pitch_sites] * $site}]
    set height [::uctile::template::get slice_height]
    set rail_half [expr {[::uctile::template::get rail_width] / 2.0}]
    set vdd [::uctile::template::get vdd_y]
    set reach $::uctile::gate_contact_reach
    set line 0.16
    set half_line [expr {$line / 2}]

    # Channel centres: the NMOS strip sits one pad reach above its band
    # bottom, the PMOS strip one pad reach below its band top
    set nrow [expr {[::uctile::template::get nmos_band_bottom] + $reach + 0.15}]
    set prow [expr {[::uctile::template::get pmos_band_top] - $reach - 0.15}]
    set rows [dict create nmos $nrow pmos $prow]
    set npad [expr {$nrow + 0.15 + $reach - 0.15}]
    set ppad [expr {$prow - 0.15 - $reach + 0.15}]
    set middle [expr {($npad + $ppad) / 2}]
    set spine [::uctile::template::get spine_tracks]

    # Devices
    set columns [Devices $owner $rows]
    set at [dict create]
    foreach column $columns {
        lassign $column kind x nnet pnet
        dict lappend at $kind:$nnet:n $x
        dict lappend at $kind:$pnet:p $x
    }

    # Rails and their straps
    paint_box metal1 0 -$rail_half $width $rail_half
    paint_box metal1 0 [expr {$vdd - $rail_half}] $width [expr {$vdd + $rail_half}]
    set half_strip [expr {$strip_metal / 2}]
    foreach x [dict get $at strip:VSS:n] {
        paint_box metal1 [expr {$x - $half_strip}] 0 [expr {$x + $half_strip}] $nrow
    }
    foreach x [dict get $at strip:VDD:p] {
        paint_box metal1 [expr {$x - $half_strip}] $prow [expr {$x + $half_strip}] $vdd
    }

    # Shared gates: one poly line between the bands
    set nactiv_top [expr {$nrow + 0.15}]
    set pactiv_bottom [expr {$prow - 0.15}]
    foreach column $columns {
        lassign $column kind x nnet pnet
        if {$kind eq "gate" && $nnet eq $pnet} {
            paint_box poly [expr {$x - 0.065}] $nactiv_top [expr {$x + 0.065}] $pactiv_bottom
        }
    }

    # Taps under the rails
    set tap_x [expr {$width / 2.0}]
    tap_island psd psc $tap_x 0
    tap_island nsd nsc $tap_x $vdd

    # NWell over the PMOS row and the ntap
    set side [::uctile::template::get nwell_side]
    paint_box nwell -$side [::uctile::template::get nwell_bottom] [expr {$width + $side}] [::uctile::template::get nwell_top]

    # Clock spine, and a stub from each clock column's pad to its phase
    set ckn_y [dict get $spine CKN]
    set ckp_y [dict get $spine CKP]
    foreach y [list $ckn_y $ckp_y] {
        paint_box metal3 0 [expr {$y - 0.10}] $width [expr {$y + 0.10}]
    }
    set halo [::uctile::template::get rail_halo]
    foreach x [dict get $at gate:CKN:n] {
        set y [expr {$halo + 0.145}]
        Via {via1} $x $y
        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.205}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        paint_box metal2 [expr {$x - 0.145}] $halo [expr {$x + 0.145}] [expr {$ckn_y + 0.145}]
        Via {via2} $x $ckn_y
    }
    foreach x [dict get $at gate:CKP:p] {
        set y [expr {$vdd - $halo - 0.145}]
        Via {via1} $x $y
        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.205}]
        paint_box metal2 [expr {$x - 0.145}] [expr {$ckp_y - 0.145}] [expr {$x + 0.145}] [expr {$vdd - $halo}]
        Via {via2} $x $ckp_y
    }

    # Grow the Metal1 of each stack node to the least area: toward the
    # rail where its clock neighbour has no pad, along the row elsewhere
    foreach index [lsearch -all -index 0 $columns strip] {
        lassign [lindex $columns $index] kind x nnet pnet
        if {$nnet in {VSS DN M MB S SB Q}} {
            continue
        }
        set toward [expr {[lindex $columns $index+1 4] == 0.15 ? 1 : -1}]
        set clock [lindex $columns [expr {$index + $toward}] 2]
        set low [expr {$toward > 0 ? $x - 0.20 : $x - 0.26}]
        set high [expr {$toward > 0 ? $x + 0.26 : $x + 0.20}]
        if {$clock eq "CKN"} {
            paint_box metal1 $low [expr {$nrow - 0.11}] $high [expr {$nrow + 0.11}]
            paint_box metal1 [expr {$x - 0.13}] $prow [expr {$x + 0.13}] [expr {$prow + 0.40}]
        } else {
            paint_box metal1 [expr {$x - 0.13}] [expr {$nrow - 0.40}] [expr {$x + 0.13}] $nrow
            paint_box metal1 $low [expr {$prow - 0.11}] $high [expr {$prow + 0.11}]
        }
    }

    # Tracks between the rows: gate pads on the NMOS and PMOS pad rows,
    # and one between them
    set t1 [expr {$npad + 0.025}]
    set t3 [expr {$ppad - 0.025}]
    set t2 $middle

    # DN, M and S cross between the rows on Metal1; MB, Q and SB on Metal2
    set dn [X $at strip:DN:n]
    set dn_line [expr {$dn - 0.22}]
    foreach y [list $nrow $prow] {
        paint_box metal1 [expr {$dn_line - $half_line}] [expr {$y - 0.08}] $dn [expr {$y + 0.08}]
    }
    Line metal1 $dn_line $nrow $prow
    foreach net {M S} {
        Line metal1 [X $at strip:$net:n] $nrow $prow
    }
    foreach net {MB Q SB} {
        set x [X $at strip:$net:n]
        foreach y [list $nrow $prow] grow {-0.22 0.22} {
            Via {via1} $x $y
            paint_box metal1 [expr {$x - 0.145}] [expr {min($y - 0.105, $y + $grow)}] \
                [expr {$x + 0.145}] [expr {max($y + 0.105, $y + $grow)}]
        }
        Line metal2 $x [expr {$nrow - 0.145}] [expr {$prow + 0.145}] 0.21
    }

    # DN to the NMOS gate of C1 on Metal1 and its PMOS gate on Metal3
    set a2 [X $at gate:DN:n]
    Run metal1 $t2 $dn_line $a2
    Line metal1 $a2 $npad $t2
    set a5 [X $at gate:DN:p]
    Stack $dn_line $t3 p -1
    Stack $a5 $t3 p -1
    Run metal3 $t3 $dn_line $a5 0.20 0.145

    # MB to the NMOS gate of F1 on Metal2 and its PMOS gate on Metal3
    set mb [X $at strip:MB:n]
    Strap [X $at gate:MB:n] $mb $t1
    set a2 [X $at gate:MB:p]
    Via {via2} $mb $t2
    Run metal3 $t2 $a2 $mb 0.20 0.145
    Via {via2} $a2 $t2
    Line metal2 $a2 [expr {$t2 - 0.145}] [expr {$t3 + 0.145}]
    Pad $a2 $t3 p

    # M to I2 on Metal1, and over the slave on Metal3 to C2 and F2
    set m [X $at strip:M:n]
    set a6 [X $at gate:M:n 0]
    Run metal1 $t2 $m $a6
    Line metal1 $a6 $npad $t2
    set b2 [X $at gate:M:n 1]
    Stack $m $t1 n 1
    Pad $b2 $t1 n
    Via {via2} $b2 $t1
    Run metal3 $t1 $m $b2 0.20 0.145
    set jumper [X $at strip:VSS:n 2]
    paint_box metal2 [expr {$jumper - 0.105}] [expr {$t1 - 0.105}] [expr {$b2 + 0.145}] [expr {$t1 + 0.105}]
    Line metal2 $jumper [expr {$t1 - 0.105}] [expr {$t2 + 0.145}] 0.21
    Via {via2} $jumper $t2
    set b5 [X $at gate:M:p 1]
    Run metal3 $t2 $jumper $b5 0.20 0.145
    Via {via2} $b5 $t2
    Line metal2 $b5 [expr {$t2 - 0.145}] [expr {$t3 + 0.145}]
    Pad $b5 $t3 p

    # S to both of its inverters on Metal1
    set b1 [X $at gate:S:n 0]
    set b6 [X $at gate:S:n 1]
    Run metal1 $t2 $b1 $b6
    foreach x [list $b1 $b6] {
        Line metal1 $x $npad $t2
    }

    # SB to the NMOS gate of F2 on Metal2 and its PMOS gate on Metal3
    set sb [X $at strip:SB:n]
    Strap [X $at gate:SB:n] $sb $t1
    set b2 [X $at gate:SB:p]
    Via {via2} $sb $t3
    Stack $b2 $t3 p 1
    Run metal3 $t3 $b2 $sb 0.20 0.145

    # D pin on its NMOS gate pad, Q pin over its strip
    set tracks [::uctile::template::get pin_tracks]
    set d [X $at gate:D:n]
    Pad $d $t1 n
    set d_pin [list metal2 [expr {[dict get $tracks D] - 0.10}] [expr {$t1 - 0.145}] \
        [expr {[dict get $tracks D] + 0.10}] [expr {$t3 + 0.145}]]
    paint_box {*}$d_pin
    set q [X $at strip:Q:n]
    set q_pin [list metal2 [expr {[dict get $tracks Q] - 0.10}] [expr {$nrow - 0.145}] \
        [expr {$q + 0.105}] [expr {$prow + 0.145}]]
    paint_box {*}$q_pin

    # Ports in the schematic's order
    variable pins
    set pins [dict create \
        D $d_pin \
        CKP [list metal3 0 [expr {$ckp_y - 0.10}] $width [expr {$ckp_y + 0.10}]] \
        CKN [list metal3 0 [expr {$ckn_y - 0.10}] $width [expr {$ckn_y + 0.10}]] \
        Q $q_pin \
        VDD [list metal1 0 [expr {$vdd - $rail_half}] $width [expr {$vdd + $rail_half}]] \
        VSS [list metal1 0 -$rail_half $width $rail_half]]
    dict for {name shape} $pins {
        label_box $name {*}$shape
    }
    set_boundary $width $height
    return [dict create width_um $width height_um $height pins $pins]
}

# Via1 on a gate pad, its Metal1 grown to the least area away from the
# pad's row
proc uctile::dff::Pad {x y side} {
    Via {via1} $x $y
    set grow [expr {$side eq "n" ? 1 : -1}]
    set far [expr {$y + $grow * 0.205}]
    paint_box metal1 [expr {$x - 0.15}] [expr {min($y - 0.105, $far)}] [expr {$x + 0.15}] [expr {max($y + 0.105, $far)}]
}

# Via1 and Via2 stacked on a gate pad or line, the Metal2 grown to the
# least area up (1) or down (-1)
proc uctile::dff::Stack {x y side grow} {
    Pad $x $y $side
    Via {via2} $x $y
    set far [expr {$y + $grow * 0.395}]
    paint_box metal2 [expr {$x - 0.145}] [expr {min($y - 0.105, $far)}] [expr {$x + 0.145}] [expr {max($y + 0.105, $far)}]
}

# Join an NMOS gate pad to the Metal2 line of a strip to its right along
# the pad row
proc uctile::dff::Strap {gate strip y} {
    Pad $gate $y n
    paint_box metal2 [expr {$gate - 0.145}] [expr {$y - 0.10}] [expr {$strip + 0.105}] [expr {$y + 0.10}]
}

proc uctile::dff {} {
    uctile::dff::draw
}
