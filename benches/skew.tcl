# Skew bench of the clock driver slices

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches ngspice.tcl]

namespace eval uctile::skew {
    namespace export bits track_ohm transitions cases name waveform deck spine read_case worst bench

    variable ck_transitions_ns {0.01 0.03 0.1 0.2 0.3}
    variable drive_bits {x1 4 x2 8}
    variable rows 2
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable slice_path build/extracted/uctile_dff.spice
    variable slice_width_um 7.68
    variable track_width_um 0.20

    # Metal3 sheet resistance of the typical corner: RPSQ=0.088 ohm/sq of
    # Metal3 in libs.tech/parasitics/itf/sg13g2_typ.itf, and 88 mohm/sq in
    # the default style of libs.tech/magic/ihp-sg13g2-extract.tech. Its
    # spread there (73 to 103 mohm/sq) moves a track's RC by far less than
    # 1 ps, so one value serves every corner.
    variable metal3_ohm_sq 0.088

    variable q_load_ff 2
    variable half_period_ps 1500
    variable first_edge_ps 1000
    variable step_ps 1
    variable driver_ports {CK CKP CKN VDD VSS}
    variable slice_ports {D CKP CKN Q VDD VSS}
}

# Bits of the macro that a driver serves, from the drive in its name
proc uctile::skew::bits {cell} {
    variable drive_bits
    if {![regexp {_(x\d+)$} $cell -> drive] || ![dict exists $drive_bits $drive]} {
        error "skew: no bit count for '$cell', whose name must end in one of the drives [join [dict keys $drive_bits] {, }]"
    }
    return [dict get $drive_bits $drive]
}

# Resistance of one slice's spine track
proc uctile::skew::track_ohm {} {
    variable metal3_ohm_sq
    variable slice_width_um
    variable track_width_um
    expr {$metal3_ohm_sq * $slice_width_um / $track_width_um}
}

# Smallest and largest CK transition of the index (ns)
proc uctile::skew::transitions {index} {
    foreach value $index {
        uctile::number skew "a transition of the CK index (ns)" $value positive
    }
    if {![llength $index]} {
        error "skew: the CK index is empty"
    }
    set sorted [lsort -real $index]
    list [lindex $sorted 0] [lindex $sorted end]
}

# Every case: CK transition (ps) and CK edge
proc uctile::skew::cases {} {
    variable ck_transitions_ns
    set cases {}
    foreach transition [transitions $ck_transitions_ns] {
        foreach edge {rise fall} {
            lappend cases [dict create transition [expr {round($transition * 1000)}] edge $edge]
        }
    }
    return $cases
}

proc uctile::skew::name {case} {
    format "ck_%s_%dps" [dict get $case edge] [dict get $case transition]
}

# CK of one transition (ps, 20 to 80 %, so a full ramp of transition / 0.6).
# CK rises at 1000 and 4000 ps and falls at 2500 and 5500 ps. The first
# cycle settles the bits, and the second cycle's edges are measured.
proc uctile::skew::waveform {transition vdd} {
    variable half_period_ps
    variable first_edge_ps
    set ramp [expr {[uctile::number skew "the CK transition (ps)" $transition positive] / 0.6}]
    if {$ramp >= $half_period_ps} {
        error "skew: a CK transition of $transition ps ramps for [format %.0f $ramp] ps, not within the half period of $half_period_ps ps"
    }
    set points [list 0 0]
    set edges {}
    for {set index 0} {$index < 4} {incr index} {
        set time [expr {$first_edge_ps + $index * $half_period_ps}]
        set rising [expr {$index % 2 == 0}]
        lappend points [expr {$time - $ramp / 2}] [expr {$rising ? 0 : $vdd}] \
            [expr {$time + $ramp / 2}] [expr {$rising ? $vdd : 0}]
        if {$index >= 2} {
            dict set edges [expr {$rising ? "rise" : "fall"}] [expr {$time - $ramp / 2}]
        }
    }
    set stop [expr {$first_edge_ps + 4 * $half_period_ps}]
    dict create points $points starts $edges stop $stop
}

# Read the port order of a subcircuit
proc uctile::skew::ports {text cell expected} {
    if {[catch {uctile::ngspice::ports $text $cell $expected} order]} {
        error [regsub {^ngspice:} $order skew:]
    }
    return $order
}

# Spine and bits of the macro. In each of the two rows the driver's
# outputs feed a chain of bits on the left and one on the right. One
# slice's track lies between neighbouring bits on each phase, and one
# more between the driver and its nearest bit, as if the driver were a
# slice of the chain. D of every bit is held low.
proc uctile::skew::spine {setup} {
    variable rows
    variable q_load_ff
    dict with setup {}
    set side [expr {$bits / (2 * $rows)}]
    if {$side < 1 || $side * 2 * $rows != $bits} {
        error "skew: $bits bits do not split evenly over $rows rows of two sides"
    }
    set resistance [format %.4f [track_ohm]]
    set lines {}
    for {set row 0} {$row < $rows} {incr row} {
        foreach place {l r} {
            lappend lines "* row $row, [expr {$place eq "l" ? "left" : "right"}] of the driver"
            set before {ckp ckp ckn ckn}
            for {set position 1} {$position <= $side} {incr position} {
                set bit r${row}_$place$position
                set nets [dict create D vss CKP ckp_$bit CKN ckn_$bit Q q_$bit VDD vdd VSS vss]
                lappend lines \
                    "Rckp_$bit [dict get $before ckp] ckp_$bit $resistance" \
                    "Rckn_$bit [dict get $before ckn] ckn_$bit $resistance" \
                    "Xbit_$bit [join [lmap port $slice_order {dict get $nets $port}] { }] uctile_dff" \
                    "Cq_$bit q_$bit 0 ${q_load_ff}f"
                set before [dict create ckp ckp_$bit ckn ckn_$bit]
            }
        }
    }
    return $lines
}

# Bits where a case is measured: the nearest and the farthest in row 0
proc uctile::skew::places {bits} {
    variable rows
    dict create near r0_l1 far r0_l[expr {$bits / (2 * $rows)}]
}

# Direction of each phase at a CK edge
proc uctile::skew::directions {edge} {
    if {$edge eq "rise"} {
        return {ckp rise ckn fall}
    }
    if {$edge eq "fall"} {
        return {ckp fall ckn rise}
    }
    error "skew: unknown CK edge '$edge'"
}

# Deck of one CK transition, measuring both of its CK edges. Setup holds
# the header, driver and slice paths, the cell, both port orders, the bit
# count and the supply.
proc uctile::skew::deck {setup transition} {
    variable step_ps
    dict with setup {}
    set wave [waveform $transition $vdd]
    set nets [dict create CK ck CKP ckp CKN ckn VDD vdd VSS vss]
    set lines [list "* skew $cell CK transition $transition ps" \
        ".include $header" \
        ".include $netlist" \
        ".include $slice" \
        "Vvdd vdd 0 $vdd" \
        "Vvss vss 0 0" \
        "Vck ck 0 [uctile::ngspice::pwl_ps [dict get $wave points]]" \
        "Xdriver [join [lmap port $driver_order {dict get $nets $port}] { }] $cell"]
    lappend lines {*}[spine $setup]

    # Crossings of both phases after each measured CK edge begins
    lappend lines ".control" "tran ${step_ps}p [dict get $wave stop]p"
    set places [places $bits]
    dict for {edge start} [dict get $wave starts] {
        dict for {phase direction} [directions $edge] {
            dict for {place bit} $places {
                set levels [expr {$place eq "far" ? {20 50 80} : {50}}]
                foreach level $levels {
                    lappend lines [format "meas tran %s when v(%s)=%g %s=1 td=%.3fp" \
                        ${edge}_${place}_${phase}_$level ${phase}_$bit [expr {$vdd * $level / 100.0}] \
                        $direction $start]
                }
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Skews and far edges of one case from a run's output (ps). The skew is
# CKN's 50 % crossing less CKP's at the same bit.
proc uctile::skew::read_case {output case} {
    set edge [dict get $case edge]
    set names {}
    foreach phase {ckp ckn} {
        lappend names ${edge}_near_${phase}_50
        foreach level {20 50 80} {
            lappend names ${edge}_far_${phase}_$level
        }
    }
    set times [dict map {key value} [uctile::ngspice::measures $output $names] {
        expr {$value * 1e12}
    }]
    set result [dict create]
    foreach place {near far} {
        dict set result skew_${place}_ps [expr {[dict get $times ${edge}_${place}_ckn_50]
            - [dict get $times ${edge}_${place}_ckp_50]}]
    }
    dict for {phase direction} [directions $edge] {
        set low [dict get $times ${edge}_far_${phase}_20]
        set high [dict get $times ${edge}_far_${phase}_80]
        set span [expr {$direction eq "rise" ? $high - $low : $low - $high}]
        if {$span <= 0} {
            error [format "skew: %s at the farthest bit in %s crosses 20 %% at %.2f ps and 80 %% at %.2f ps, which is no %s" \
                [string toupper $phase] [name $case] $low $high $direction]
        }
        dict set result edge_${phase}_ps $span
    }
    return $result
}

# Pick the largest magnitude from a dict of name to value, and return the
# name and that magnitude. Among equal magnitudes the first is kept.
proc uctile::skew::worst {values} {
    if {![dict size $values]} {
        error "skew: no values to pick the worst from"
    }
    set best {}
    dict for {name value} $values {
        uctile::number skew $name $value
        if {$best eq {} || abs($value) > $largest} {
            set best $name
            set largest [expr {abs($value)}]
        }
    }
    list $best $largest
}

proc uctile::skew::Read {path what} {
    if {[catch {open $path r} channel]} {
        error "skew: cannot read the $what at $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Run the bench as signoff does, at the corner it set
proc uctile::skew::bench {cell} {
    variable root
    variable slice_path
    variable driver_ports
    variable slice_ports
    set settings [uctile::ngspice::settings skew]
    set bits [bits $cell]
    set driver [Read [dict get $settings netlist] "driver's netlist"]
    set slice [file normalize [file join $root $slice_path]]
    set bit [Read $slice "extracted bit slice (make builds it)"]
    set setup [dict create header [dict get $settings header] netlist [dict get $settings netlist] \
        slice $slice cell $cell \
        driver_order [ports $driver $cell $driver_ports] \
        slice_order [ports $bit uctile_dff $slice_ports] \
        bits $bits vdd [dict get $settings vdd]]

    # Simulate each transition
    set corner [dict get $settings corner]
    puts "skew: $cell at corner $corner, $bits bits, [format %.2f [track_ohm]] ohm of spine per slice"
    set folder [dict get $settings folder]
    set jobs {}
    foreach transition [lsort -unique [lmap case [cases] {dict get $case transition}]] {
        lappend jobs [list [file join $folder ck_${transition}ps] ck_${transition}ps [deck $setup $transition]]
    }
    set outputs [uctile::ngspice::run_all $jobs [llength $jobs]]

    # Tabulate every case
    set near {}
    set far {}
    set edges {}
    foreach case [cases] {
        set name [name $case]
        set result [read_case [dict get $outputs ck_[dict get $case transition]ps] $case]
        dict with result {}
        puts [format "skew: %-14s near %+7.2f ps  far %+7.2f ps  far edges CKP %6.2f ps CKN %6.2f ps" \
            $name $skew_near_ps $skew_far_ps $edge_ckp_ps $edge_ckn_ps]
        dict set near $name $skew_near_ps
        dict set far $name $skew_far_ps
        dict set edges $name/CKP $edge_ckp_ps
        dict set edges $name/CKN $edge_ckn_ps
    }

    # Pick the worst of each
    lassign [worst $near] near_case near_ps
    lassign [worst $far] far_case far_ps
    lassign [worst $edges] edge_case edge_ps
    puts "skew: worst skew at the nearest bit in $near_case, at the farthest in $far_case,\
        slowest edge in $edge_case"
    puts [format "skew_near_ps = %.2f" $near_ps]
    puts [format "skew_far_ps = %.2f" $far_ps]
    puts [format "spine_edge_ps = %.2f" $edge_ps]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/skew.tcl CELL"
        exit 2
    }
    if {[catch {uctile::skew::bench [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
