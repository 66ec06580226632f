# Latch form study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches race.tcl]
source [file join $root study report.tcl]

namespace eval uctile::latch_study {
    namespace export pin_charge picoseconds charge_deck least_margin larger_margin

    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    variable period_ps 2000
    variable edge_ps 30
    variable data_ramp_ps 20
    variable load_ff 10
    variable step_ps 5
    # Rising edges of CKP that are measured, after two cycles to settle
    variable measured_edges_ps {4500 6500}
}

# Mean charge into a pin (fC) from the integrals of its source current.
# The source current flows into the source's positive node, so the charge
# drawn from it is the negated integral.
proc uctile::latch_study::pin_charge {output names} {
    if {![llength $names]} {
        error "latch study: no charge measures named"
    }
    set sum 0.0
    dict for {name value} [uctile::ngspice::measures $output $names] {
        set sum [expr {$sum - $value}]
    }
    expr {$sum / [llength $names] * 1e15}
}

# A delay measure in ps
proc uctile::latch_study::picoseconds {output name} {
    expr {[dict get [uctile::ngspice::measures $output $name] $name] * 1e12}
}

# Clock sources with 30 ps edges and D held low or toggled once a cycle,
# midway through the low phase of CKP. Each pin's charge is integrated
# over its high phase from one ramp before its rising edge, where the
# source delivers its energy. With D toggling, the measured edges capture
# a zero and then a one, and each is timed from CKP to Q.
proc uctile::latch_study::charge_deck {header netlist cell order vdd toggle} {
    variable period_ps
    variable edge_ps
    variable data_ramp_ps
    variable load_ff
    variable step_ps
    variable measured_edges_ps
    set ramp [uctile::race::ramp_ps $edge_ps]
    set half [expr {$ramp / 2.0}]
    set high [expr {$period_ps / 2}]
    set cycles 5
    set ckp [list 0 0]
    set ckn [list 0 $vdd]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {500 + $cycle * $period_ps}]
        set fall [expr {$rise + $high}]
        lappend ckp [expr {$rise - $half}] 0 [expr {$rise + $half}] $vdd \
            [expr {$fall - $half}] $vdd [expr {$fall + $half}] 0
        lappend ckn [expr {$rise - $half}] $vdd [expr {$rise + $half}] 0 \
            [expr {$fall - $half}] 0 [expr {$fall + $half}] $vdd
    }
    set d [list 0 0]
    if {$toggle} {
        set level 0
        for {set cycle 1} {$cycle < $cycles} {incr cycle} {
            set change [expr {$cycle * $period_ps}]
            lappend d [expr {$change - $data_ramp_ps / 2.0}] $level
            set level [expr {$level ? 0 : $vdd}]
            lappend d [expr {$change + $data_ramp_ps / 2.0}] $level
        }
    }
    set stop [expr {500 + ($cycles - 1) * $period_ps}]
    lappend d $stop [lindex $d end]

    set lines [list "* clock charge and CK to Q of $cell, D [expr {$toggle ? "toggling" : "held low"}]" \
        ".include $header" ".include $netlist" \
        "Vvdd vdd 0 $vdd" "Vvss vss 0 0" \
        "Vckp ckp 0 [uctile::ngspice::pwl_ps $ckp]" \
        "Vckn ckn 0 [uctile::ngspice::pwl_ps $ckn]" \
        "Vd d 0 [uctile::ngspice::pwl_ps $d]" \
        "Xdut [join [lmap port $order {string tolower $port}] { }] $cell" \
        "Cload q 0 ${load_ff}f" \
        ".control" "tran ${step_ps}p ${stop}p"]
    set number 0
    foreach rise $measured_edges_ps {
        incr number
        foreach {pin edge} [list ckp $rise ckn [expr {$rise + $high}]] {
            set from [expr {$edge - $ramp}]
            lappend lines "meas tran q_${pin}_$number integ i(V$pin) from=${from}p to=[expr {$from + $high}]p"
        }
    }
    if {$toggle} {
        set middle [expr {$vdd / 2.0}]
        foreach name {tcq_fall tcq_rise} edge $measured_edges_ps sense {fall rise} {
            set from [expr {$edge - $high}]
            lappend lines "meas tran $name trig v(ckp) val=$middle td=${from}p rise=1\
                targ v(q) val=$middle td=${from}p $sense=1"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Least margin of a form's race results: the case, its margin (zero when
# any case fails) and the count of failing cases
proc uctile::latch_study::least_margin {results} {
    set failing 0
    dict for {name result} $results {
        incr failing [expr {[dict get $result result] eq "fails"}]
    }
    set name [uctile::race::least $results]
    set result [dict get $results $name]
    dict create name $name result [dict get $result result] failing $failing \
        margin_ps [expr {$failing ? 0 : [dict get $result margin_ps]}]
}

# Count the corners at which each form has the larger least race margin.
# A corner of equal margins counts for neither.
proc uctile::latch_study::larger_margin {rows} {
    set margins [dict create]
    foreach row $rows {
        set margin [uctile::number "latch study" "the margin of [dict get $row form] at [dict get $row corner]" \
            [dict get $row margin_ps] whole]
        dict set margins [dict get $row corner] [dict get $row form] $margin
    }
    set wins [dict create]
    foreach row $rows {
        dict set wins [dict get $row form] 0
    }
    dict for {corner forms} $margins {
        if {[dict size $forms] != 2} {
            error "latch study: corner $corner has [dict size $forms] forms, not 2"
        }
        lassign [dict keys $forms] first second
        set difference [expr {[dict get $forms $first] - [dict get $forms $second]}]
        if {$difference > 0} {
            dict incr wins $first
        } elseif {$difference < 0} {
            dict incr wins $second
        }
    }
    return $wins
}

proc uctile::latch_study::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Simulate one form at one corner
proc uctile::latch_study::measure {folder netlist cell order corner} {
    set vdd [dict get [uctile::ngspice::corner $corner] vdd]
    set header [write_text [file join $folder header.spice] [uctile::ngspice::header $corner]]

    # Search the race cases
    puts "latch study: $cell at $corner, race cases"
    set setup [dict create header $header netlist $netlist cell $cell order $order vdd $vdd \
        folder [file join $folder race]]
    set results [uctile::race::margins $setup]
    dict for {name result} $results {
        puts "latch study:   $name [dict get $result result] [dict get $result margin_ps] ps"
    }
    set row [least_margin $results]

    # Measure clock charge and CK to Q
    puts "latch study: $cell at $corner, clock charge and CK to Q"
    set names {}
    foreach pin {ckp ckn} {
        dict set names $pin [lmap number {1 2} {string cat q_ $pin _ $number}]
    }
    foreach {label toggle} {held 0 toggling 1} {
        set output [uctile::ngspice::run [file join $folder charge] $label \
            [charge_deck $header $netlist $cell $order $vdd $toggle]]
        foreach pin {ckp ckn} {
            dict set row ${pin}_${label}_fc [pin_charge $output [dict get $names $pin]]
        }
        if {$toggle} {
            dict set row tcq_rise_ps [picoseconds $output tcq_rise]
            dict set row tcq_fall_ps [picoseconds $output tcq_fall]
        }
    }
    return $row
}

proc uctile::latch_study::report {rows command commit} {
    variable edge_ps
    variable load_ff
    set lines [list "# Latch form of the bit slice" ""]
    lappend lines "The bit slice's latches are clocked inverters (C2MOS), exactly as in\
        `cells/uctile_dff.cdl`. This study sets them beside a transmission-gate form with the\
        same device sizes where the two forms share a device (`study/uctile_dff_tg.spice`,\
        which is not a product cell). Both are schematic netlists simulated in ngspice with the\
        kit's models and no parasitics, so the figures rank the forms and do not sign off the\
        layout." ""
    lappend lines "Made by `$command` from the project root at commit $commit." ""
    lappend lines "## Race margin and CK to Q" ""
    lappend lines "The race margin is the least over the cases of `benches/race.tcl`, the race\
        bench of the extracted slice: both data values, the skew of CKN on the\
        rising or the falling CKP edge, both signs, and spine edges of 30 ps and 150 ps (20 to\
        80 %), with $uctile::race::load_ff fF on Q. A margin is the largest skew up to which Q\
        keeps the captured value, to 1 ps. A margin that equals the case's range means that\
        the case held over the whole range. CK to Q runs from CKP rising through 50 % to Q\
        through 50 %, with $edge_ps ps spine edges and $load_ff fF on Q. A case is named by its\
        data value, the CKP edge that carries the skew, whether CKN is late or early, and the\
        spine edge (d1_rise_late_30ps)." ""
    lappend lines "Near the end of its range a late rising-edge case can hold again, because the\
        slave's phase becomes too short to pass the corrupted master. The search therefore\
        scans the range upwards at $uctile::race::scan_points points for the first failure and\
        bisects that bracket, rather than trusting the range end." ""
    lappend lines "| form | corner | least race margin (ps) | set by | failing cases | CK to Q, Q rising (ps) | CK to Q, Q falling (ps) |" \
        "|---|---|---|---|---|---|---|"
    foreach row $rows {
        dict with row {
            lappend lines [format "| %s | %s | %d | %s | %d | %.1f | %.1f |" $form $corner \
                $margin_ps $name $failing $tcq_rise_ps $tcq_fall_ps]
        }
    }
    set wins [larger_margin $rows]
    set corners [llength [lsort -unique [lmap row $rows {dict get $row corner}]]]
    lappend lines ""
    set sentences {}
    dict for {form count} $wins {
        if {$count == $corners} {
            lappend sentences "The $form form has the larger least race margin at all $corners corners."
        } elseif {$count > 0} {
            lappend sentences "The $form form has the larger least race margin at $count of the $corners corners."
        }
    }
    if {![llength $sentences]} {
        lappend sentences "Neither form has the larger least race margin at any corner."
    }
    lappend lines [join $sentences " "]
    lappend lines "" "## Clock charge per cycle" ""
    lappend lines "Each clock pin's charge is the charge drawn from its ideal source over the\
        pin's high phase, from one ramp before its rising edge, where the source delivers its\
        energy. It is the mean of two cycles after two cycles to settle, with $edge_ps ps edges\
        and $load_ff fF on Q. D is held low, or toggles midway through every low phase of CKP,\
        so the two cycles capture a zero and a one. Values are in fC." ""
    lappend lines "| form | corner | CKP, D held | CKN, D held | CKP, D toggling | CKN, D toggling |" \
        "|---|---|---|---|---|---|"
    foreach row $rows {
        dict with row {
            lappend lines [format "| %s | %s | %.3f | %.3f | %.3f | %.3f |" $form $corner \
                $ckp_held_fc $ckn_held_fc $ckp_toggling_fc $ckn_toggling_fc]
        }
    }
    return [join $lines \n]\n
}

proc uctile::latch_study::main {root} {
    variable corners
    set folder [file join $root build study latch_forms]
    file delete -force $folder

    # Convert the product schematic for ngspice
    set channel [open [file join $root cells uctile_dff.cdl] r]
    set cdl [read $channel]
    close $channel
    set c2mos [write_text [file join $folder uctile_dff.spice] [uctile::ngspice::cdl_to_spice $cdl]]
    set tg [file join $root study uctile_dff_tg.spice]

    set rows {}
    foreach {form netlist cell} [list C2MOS $c2mos uctile_dff transmission-gate $tg uctile_dff_tg] {
        set channel [open $netlist r]
        set order [uctile::race::ports [read $channel] $cell]
        close $channel
        foreach corner $corners {
            set row [measure [file join $folder $cell $corner] $netlist $cell $order $corner]
            lappend rows [dict merge [dict create form $form corner $corner] $row]
        }
    }

    set path [file join $root reports latch_forms.md]
    set text [report $rows "tclsh study/latch_forms.tcl" \
        [uctile::report::commit_label $root $path]]
    uctile::report::write $path $text
    puts $text
    puts "latch study: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uctile::latch_study::main $root} message]} {
        puts stderr $message
        exit 1
    }
}
