# Race bench of the bit slice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root char specify.tcl]

namespace eval uctile::race {
    namespace export cases range_ps waveforms deck holds search joint least summary ports \
        read_results margins interpolate hold_limits limits

    variable period_ps 2000
    variable first_edge_ps 500
    variable data_delay_ps 20
    variable data_ramp_ps 20
    variable spine_edges_ps {30 150}
    variable resolution_ps 1
    variable scan_points 16
    variable confirm_ps 2
    variable load_ff 5
    variable step_ps 10
    variable ports {D CKP CKN Q VDD VSS}
    variable script [file normalize [info script]]
    variable library_folder [file join [file dirname [file dirname $script]] lib]

    # Suffixes of the copies' result names. The first copy turns D 20 ps
    # after the edge and keeps the case's own name.
    variable copy_suffixes {{} _at_0ps _at_hold}
}

# Full ramp of an edge given from 20 to 80 %
proc uctile::race::ramp_ps {edge} {
    expr {$edge / 0.6}
}

# Search range of a case: zero skew to half the period less one ramp
proc uctile::race::range_ps {edge} {
    variable period_ps
    expr {int(floor($period_ps / 2.0 - [ramp_ps $edge]))}
}

# Every case: data value, CKP edge that carries the skew, sign, spine edge
proc uctile::race::cases {} {
    variable spine_edges_ps
    set cases {}
    foreach edge $spine_edges_ps {
        foreach clock {rise fall} {
            foreach sign {1 -1} {
                foreach value {1 0} {
                    lappend cases [dict create value $value clock $clock sign $sign edge $edge]
                }
            }
        }
    }
    return $cases
}

proc uctile::race::name {case} {
    dict with case {}
    format "d%d_%s_%s_%dps" $value $clock [expr {$sign > 0 ? "late" : "early"}] $edge
}

# Data edges of a case (ps after the capture edge), one a copy of the
# slice: 20 ps alone, or with 0 ps and the case's hold limit when the
# setup holds the limits
proc uctile::race::delays {setup case} {
    variable data_delay_ps
    if {![dict exists $setup hold_ps]} {
        return [list $data_delay_ps]
    }
    set name [name $case]
    if {![dict exists $setup hold_ps $name]} {
        error "race: the setup has no hold limit for case $name"
    }
    list $data_delay_ps 0 [dict get $setup hold_ps $name]
}

# Name of a copy's result
proc uctile::race::entry {case copy} {
    variable copy_suffixes
    return [name $case][lindex $copy_suffixes $copy]
}

# Result names of every case and copy, in the order of the cases
proc uctile::race::entries {setup} {
    set names {}
    foreach case [cases] {
        set count [llength [delays $setup $case]]
        for {set copy 0} {$copy < $count} {incr copy} {
            lappend names [entry $case $copy]
        }
    }
    return $names
}

# Check a data edge against the waveforms. D must finish its setup edge
# before it turns, and turn before CKP falls again.
proc uctile::race::check_delay {delay} {
    variable period_ps
    variable data_ramp_ps
    set limit [expr {$period_ps / 2 - $data_ramp_ps}]
    if {abs([uctile::number race "the data edge" $delay]) > $limit} {
        error "race: a data edge of $delay ps after the capture is not within $limit ps of it"
    }
    return $delay
}

# Piecewise-linear clocks and data for one case at one skew (ps). CKP
# rises at 500 ps and 2500 ps and falls at 1500 ps and 3500 ps. The
# first rising edge stores the complement of the value, the second
# captures the value, and each D wave is complemented at its own delay
# after it (50 % to 50 %). CKN is the complement of CKP, with the chosen
# CKP edge's partner moved by the skew (CKN minus CKP, so a positive skew
# makes CKN late). A skew past the case's range would run the moved edge
# into its neighbour.
proc uctile::race::waveforms {case skew vdd {delays {}}} {
    variable period_ps
    variable first_edge_ps
    variable data_delay_ps
    variable data_ramp_ps
    dict with case {}
    if {abs([uctile::number race skew $skew]) > [range_ps $edge]} {
        error "race: skew $skew ps is not within the range of [range_ps $edge] ps"
    }
    if {![llength $delays]} {
        set delays [list $data_delay_ps]
    }
    set half [expr {[ramp_ps $edge] / 2.0}]
    set high [expr {$period_ps / 2}]
    set ckp [list 0 0]
    set ckn [list 0 $vdd]
    for {set cycle 0} {$cycle < 3} {incr cycle} {
        set rise [expr {$first_edge_ps + $cycle * $period_ps}]
        set fall [expr {$rise + $high}]
        set shift_rise [expr {$cycle == 1 && $clock eq "rise" ? $skew : 0}]
        set shift_fall [expr {$cycle == 1 && $clock eq "fall" ? $skew : 0}]
        lappend ckp [expr {$rise - $half}] 0 [expr {$rise + $half}] $vdd \
            [expr {$fall - $half}] $vdd [expr {$fall + $half}] 0
        lappend ckn [expr {$rise + $shift_rise - $half}] $vdd [expr {$rise + $shift_rise + $half}] 0 \
            [expr {$fall + $shift_fall - $half}] 0 [expr {$fall + $shift_fall + $half}] $vdd
    }

    # Build one D wave for each data edge
    set before [expr {$value ? 0 : $vdd}]
    set after [expr {$value ? $vdd : 0}]
    set setup [expr {$first_edge_ps + $high}]
    set data {}
    foreach delay $delays {
        set change [expr {$first_edge_ps + $period_ps + [check_delay $delay]}]
        lappend data [list 0 $before \
            [expr {$setup - $data_ramp_ps / 2.0}] $before [expr {$setup + $data_ramp_ps / 2.0}] $after \
            [expr {$change - $data_ramp_ps / 2.0}] $after [expr {$change + $data_ramp_ps / 2.0}] $before]
    }

    # Sample Q after the edge that follows the capture, before the next
    set sample [expr {$first_edge_ps + 2 * $period_ps - 2 * $half - 50}]
    return [dict create ckp $ckp ckn $ckn data $data sample $sample \
        stop [expr {$sample + 50}]]
}

# Read the port order of the slice's subcircuit
proc uctile::race::ports {text cell} {
    variable ports
    if {[catch {uctile::ngspice::ports $text $cell $ports} order]} {
        error [regsub {^ngspice:} $order race:]
    }
    return $order
}

# Deck of one case at one skew. Setup holds the header and netlist paths,
# the cell, its port order, the supply and any hold limits. Every copy of
# the slice shares the supplies and both clocks and has its own D source,
# Q net and load.
proc uctile::race::deck {setup case skew} {
    variable load_ff
    variable step_ps
    dict with setup {}
    set wave [waveforms $case $skew $vdd [delays $setup $case]]
    set lines [list "* race [name $case] skew $skew ps" \
        ".include $header" \
        ".include $netlist" \
        "Vvdd vdd 0 $vdd" \
        "Vvss vss 0 0" \
        "Vckp ckp 0 [uctile::ngspice::pwl_ps [dict get $wave ckp]]" \
        "Vckn ckn 0 [uctile::ngspice::pwl_ps [dict get $wave ckn]]"]
    set copy 0
    foreach data [dict get $wave data] {
        set nets [lmap port $order {
            expr {$port in {D Q} ? "[string tolower $port]$copy" : [string tolower $port]}
        }]
        lappend lines "Vd$copy d$copy 0 [uctile::ngspice::pwl_ps $data]" \
            "Xdut$copy [join $nets { }] $cell" \
            "Cload$copy q$copy 0 ${load_ff}f"
        incr copy
    }
    lappend lines ".control" "tran ${step_ps}p [dict get $wave stop]p"
    for {set index 0} {$index < $copy} {incr index} {
        lappend lines "meas tran q_end$index find v(q$index) at=[dict get $wave sample]p"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Did the Q of each copy keep the captured value? It must lie within 10 %
# of that rail.
proc uctile::race::holds {output value vdd {count 1}} {
    set names {}
    for {set copy 0} {$copy < $count} {incr copy} {
        lappend names q_end$copy
    }
    set measured [uctile::ngspice::measures $output $names]
    lmap name $names {
        set q [dict get $measured $name]
        expr {$value ? $q > 0.9 * $vdd : $q < 0.1 * $vdd}
    }
}

# Find, for each of count copies, the largest skew magnitude up to which
# it holds at every point tried, over 0 to range. Probe (a command prefix
# given the skew in ps) returns one 0 or 1 a copy. A race can hold again
# near the range end, where the moved edge leaves the slave too short a
# phase to take the corrupted master, so the range is scanned upwards at
# a fixed number of points until every copy has failed once, and each
# copy's bracket is then bisected. Every probe narrows every copy whose
# open bracket holds its skew, so the copies share their transients. A
# copy that holds at every point is reported as at least the range; one
# that fails at zero as failing. Steps counts the probes of all copies.
proc uctile::race::joint {probe count range {resolution 1} {points 16}} {
    foreach {name value} [list "count of copies" $count range $range resolution $resolution points $points] {
        uctile::number race "the $name" $value count
    }

    # Probe zero skew; a copy failing there has no bracket
    set steps 1
    set low {}
    set high {}
    foreach held [Probe $probe 0 $count] {
        lappend low [expr {$held ? 0 : {}}]
        lappend high {}
    }

    # Scan until every copy has failed once
    set last 0
    for {set point 1} {$point <= $points} {incr point} {
        set open [Scanning $low $high]
        if {![llength $open]} {
            break
        }
        set skew [expr {($range * $point + $points - 1) / $points}]
        if {$skew <= $last} {
            continue
        }
        set last $skew
        incr steps
        set held [Probe $probe $skew $count]
        foreach copy $open {
            if {[lindex $held $copy]} {
                lset low $copy $skew
            } else {
                lset high $copy $skew
            }
        }
    }

    # Bisect the first wide bracket, narrowing every bracket that holds the skew
    set limit $steps
    foreach bottom $low top $high {
        if {$bottom ne {} && $top ne {}} {
            incr limit [expr {max(0, int(ceil(log(double($top - $bottom) / $resolution) / log(2)))) + 1}]
        }
    }
    while 1 {
        set wide {}
        for {set copy 0} {$copy < $count} {incr copy} {
            set bottom [lindex $low $copy]
            set top [lindex $high $copy]
            if {$bottom ne {} && $top ne {} && $top - $bottom > $resolution} {
                set wide $copy
                break
            }
        }
        if {$wide eq {}} {
            break
        }
        if {$steps >= $limit} {
            error "race: bisection did not close within $limit steps"
        }
        set middle [expr {([lindex $low $wide] + [lindex $high $wide]) / 2}]
        set held [Probe $probe $middle $count]
        incr steps
        for {set copy 0} {$copy < $count} {incr copy} {
            set bottom [lindex $low $copy]
            set top [lindex $high $copy]
            if {$bottom eq {} || $top eq {} || $middle <= $bottom || $middle >= $top} {
                continue
            }
            if {[lindex $held $copy]} {
                lset low $copy $middle
            } else {
                lset high $copy $middle
            }
        }
    }

    lmap bottom $low top $high {
        if {$bottom eq {}} {
            dict create result fails margin_ps 0 flips_ps 0 steps $steps
        } elseif {$top eq {}} {
            dict create result at_least margin_ps $range flips_ps {} steps $steps
        } else {
            dict create result found margin_ps $bottom flips_ps $top steps $steps
        }
    }
}

# Copies that have held at every point so far
proc uctile::race::Scanning {low high} {
    set open {}
    set copy 0
    foreach bottom $low top $high {
        if {$bottom ne {} && $top eq {}} {
            lappend open $copy
        }
        incr copy
    }
    return $open
}

proc uctile::race::Probe {probe skew count} {
    set held [{*}$probe $skew]
    set valid [expr {![catch {llength $held} length] && $length == $count}]
    if {$valid} {
        foreach bit $held {
            if {$bit ni {0 1}} {
                set valid 0
            }
        }
    }
    if {!$valid} {
        set wanted [expr {$count == 1 ? "0 or 1" : "$count values of 0 or 1"}]
        error "race: probe at $skew ps gave '$held', not $wanted"
    }
    return $held
}

# The joint search of a single copy, whose probe returns 0 or 1
proc uctile::race::search {probe range {resolution 1} {points 16}} {
    lindex [joint $probe 1 $range $resolution $points] 0
}

# Pick the case of least margin from a dict of case name to search result.
# A failing case is least of all; among equal margins the first is kept.
proc uctile::race::least {results} {
    if {![dict size $results]} {
        error "race: no case results to pick from"
    }
    set best {}
    dict for {name result} $results {
        set margin [uctile::number race "the margin of case $name" [dict get $result margin_ps]]
        if {[dict get $result result] eq "fails"} {
            set margin -1
        }
        if {$best eq {} || $margin < $least} {
            set best $name
            set least $margin
        }
    }
    return $best
}

# Least margin over the named results: the name that sets it, the margin
# (0 when any of them fails at zero skew) and the count that fail there
proc uctile::race::summary {results names} {
    set picked [dict create]
    set failing 0
    foreach name $names {
        if {![dict exists $results $name]} {
            error "race: no result for $name"
        }
        set result [dict get $results $name]
        dict set picked $name $result
        incr failing [expr {[dict get $result result] eq "fails"}]
    }
    set least [least $picked]
    dict create name $least failing $failing \
        margin_ps [expr {$failing ? 0 : [dict get $picked $least margin_ps]}]
}

# Value of a constraint table at a CKP transition and a D transition (ns,
# 20 to 80 %), by bilinear interpolation between the grid points around
# it, as timing analysis does. A point outside the index is refused,
# because a timing tool would extrapolate there and the bench must not.
proc uctile::race::interpolate {table clock data {label table}} {
    set wanted {related_pin_transition constrained_pin_transition}
    if {[dict get $table variables] ne $wanted} {
        error "race: the $label has variables '[dict get $table variables]', expected '$wanted'"
    }
    lassign [dict get $table index] rows columns
    lassign [Between $rows $clock "CKP transition" $label] row next_row across
    lassign [Between $columns $data "D transition" $label] column next_column down
    set values [dict get $table values]
    set first [expr {(1 - $down) * [lindex $values $row $column] + $down * [lindex $values $row $next_column]}]
    set second [expr {(1 - $down) * [lindex $values $next_row $column] + $down * [lindex $values $next_row $next_column]}]
    expr {(1 - $across) * $first + $across * $second}
}

# Grid points around a value and its fraction of the way between them
proc uctile::race::Between {points value what label} {
    set value [uctile::number race "the $what" $value]
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index] <= [lindex $points $index-1]} {
            error "race: the $label index of the $what does not rise: [join $points {, }]"
        }
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$value < $first || $value > $last} {
        error "race: the $what of $value ns is outside the $label index, $first to $last ns, and is not extrapolated"
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        set bottom [lindex $points $index-1]
        set top [lindex $points $index]
        if {$value <= $top} {
            return [list [expr {$index - 1}] $index [expr {($value - $bottom) / double($top - $bottom)}]]
        }
    }
    return {0 0 0.0}
}

# Hold limit of D against CKP for every case, from a Liberty text: the
# table of the way D turns after the capture (fall_constraint for a
# captured 1), at the case's spine edge and the bench's D edge. The bench
# gives every transition from 20 to 80 % and every time in ps, so the
# library must use the same thresholds and time in ns.
proc uctile::race::hold_limits {text cell} {
    variable data_ramp_ps
    set library [uctile::specify::read_liberty $text]
    foreach {name wanted} {time_unit 1ns input_threshold_pct_rise 50 input_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1} {
        set value [uctile::specify::attribute $library $name]
        if {$name eq "time_unit" ? $value ne $wanted : [uctile::number race "the library's $name" $value] != $wanted} {
            error "race: the library's $name is $value, where the bench needs $wanted"
        }
    }
    set group [uctile::specify::timing [uctile::specify::pin [uctile::specify::cell $library $cell] D] CKP hold_rising]
    set where "cell $cell pin D hold_rising from CKP"

    # Read each case's point, in ps to the 1 fs that the deck writes
    set data_ns [expr {0.6 * $data_ramp_ps / 1000.0}]
    set limits [dict create]
    foreach case [cases] {
        set table [expr {[dict get $case value] ? "fall_constraint" : "rise_constraint"}]
        set clock_ns [expr {[dict get $case edge] / 1000.0}]
        set found [llength [uctile::specify::groups $group $table]]
        if {$found != 1} {
            error "race: $where has $found $table tables"
        }
        set hold [interpolate [uctile::specify::table $library $group $table $where] \
            $clock_ns $data_ns "$where $table"]
        set hold_ps [expr {round($hold * 1e6) / 1000.0}]
        dict set limits [name $case] [dict create hold_ps [check_delay $hold_ps] \
            table $table ckp_ns $clock_ns d_ns $data_ns]
    }
    return $limits
}

# Hold limits from the committed Liberty of a signoff corner
proc uctile::race::limits {corner cell {folder {}}} {
    variable library_folder
    if {$folder eq {}} {
        set folder $library_folder
    }
    set known [dict keys $uctile::ngspice::corners]
    if {$corner ni $known} {
        error "race: unknown corner '$corner', expected one of [join $known {, }]"
    }
    set path [file join $folder uctile_$corner.lib]
    if {![file isfile $path] || ![file readable $path]} {
        error "race: there is no readable Liberty for corner $corner at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {hold_limits $text $cell} limits]} {
        error "race: cannot take the hold limits of $cell from $path: [regsub {^race: } $limits {}]"
    }
    return $limits
}

# Simulate one case at one skew magnitude in the setup's folder, and
# return whether each copy held
proc uctile::race::probe {setup case magnitude} {
    set skew [expr {[dict get $case sign] * $magnitude}]
    set output [uctile::ngspice::run [dict get $setup folder] [name $case]_${magnitude}ps \
        [deck $setup $case $skew]]
    holds $output [dict get $case value] [dict get $setup vdd] [llength [delays $setup $case]]
}

# Search the cases whose index modulo count is the worker's index, and
# print the result of each copy as a line that read_results takes
proc uctile::race::worker {setup index count} {
    variable resolution_ps
    variable scan_points
    set number 0
    foreach case [cases] {
        if {$number % $count == $index} {
            set delays [delays $setup $case]
            set results [joint [list uctile::race::probe $setup $case] [llength $delays] \
                [range_ps [dict get $case edge]] $resolution_ps $scan_points]
            set copy 0
            foreach result $results delay $delays {
                puts [list result [entry $case $copy] [dict replace $result data_ps $delay]]
                incr copy
            }
            flush stdout
        }
        incr number
    }
}

# Take the result lines of the workers, in the order of the names (by
# default the cases alone). Every name must come exactly once with a known
# result, whole numbers of ps and its data edge.
proc uctile::race::read_results {text {names {}}} {
    if {![llength $names]} {
        set names [lmap case [cases] {name $case}]
    }
    set results [dict create]
    foreach line [split $text \n] {
        if {![string match "result *" $line]} {
            continue
        }
        if {[catch {lassign $line word name result}] || [llength $line] != 3
                || [catch {dict size $result}]} {
            error "race: garbled result line '$line'"
        }
        if {$name ni $names} {
            error "race: result for an unknown case '$name'"
        }
        if {[dict exists $results $name]} {
            error "race: case $name was reported twice"
        }
        foreach key {result margin_ps flips_ps steps data_ps} {
            if {![dict exists $result $key]} {
                error "race: case $name has no $key"
            }
        }
        if {[dict get $result result] ni {found at_least fails}} {
            error "race: garbled result for $name: '$result'"
        }
        uctile::number race "margin_ps of case $name" [dict get $result margin_ps] whole
        uctile::number race "steps of case $name" [dict get $result steps] count
        uctile::number race "data_ps of case $name" [dict get $result data_ps]
        dict set results $name $result
    }
    set ordered [dict create]
    foreach name $names {
        if {![dict exists $results $name]} {
            error "race: no result for case $name"
        }
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

# Number of workers: the processors, but no more than the cases
proc uctile::race::worker_count {} {
    if {[catch {exec nproc} processors]
            || [catch {uctile::number race "nproc's count" $processors count} processors]} {
        puts "race: nproc gave no count, so the cases run in one worker"
        set processors 1
    }
    expr {min($processors, [llength [cases]])}
}

# Search every case in parallel tclsh workers, each with its own run
# folder, and return the results by case and copy
proc uctile::race::margins {setup {count {}}} {
    variable script
    if {$count eq {}} {
        set count [worker_count]
    }
    set count [uctile::number race "the number of workers" $count count]
    set names [entries $setup]
    set channels {}
    for {set index 0} {$index < $count} {incr index} {
        set own [dict replace $setup folder [file join [dict get $setup folder] worker_$index]]
        lappend channels [open |[list [info nameofexecutable] $script --worker $own $index $count 2>@1] r]
    }
    set text ""
    set failures {}
    foreach channel $channels {
        set printed [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures "$printed\n$message"
        }
        append text $printed
    }
    if {[llength $failures]} {
        error "race: [llength $failures] of $count workers failed:\n[join $failures \n]"
    }
    read_results $text $names
}

# Simulate the least case just inside and just past its margin, with
# every copy of the search in the transient and the first copy judged. A
# case held over its whole range has no edge to confirm.
proc uctile::race::confirm {setup case result} {
    variable confirm_ps
    if {[dict get $result result] eq "at_least"} {
        puts "race: [name $case] held over its whole range, so there is no edge to confirm"
        return [dict create hold 1 flip 1]
    }
    set range [range_ps [dict get $case edge]]
    set margin [dict get $result margin_ps]
    set inside [expr {max($margin - $confirm_ps, 0)}]
    set past [expr {min($margin + $confirm_ps, $range)}]
    set vdd [dict get $setup vdd]
    set value [dict get $case value]
    set count [llength [delays $setup $case]]
    set own [dict replace $setup folder [file join [dict get $setup folder] confirm]]
    set hold [lindex [probe $own $case $inside] 0]
    set output [uctile::ngspice::run [dict get $own folder] [name $case]_${past}ps \
        [deck $own $case [expr {[dict get $case sign] * $past}]]]
    set flip [lindex [holds $output [expr {!$value}] $vdd $count] 0]
    puts "race: [name $case] at $inside ps held $hold, at $past ps flipped $flip"
    return [dict create hold $hold flip $flip]
}

# Run the bench as signoff does, at the corner it set
proc uctile::race::bench {cell} {
    variable data_delay_ps
    set settings [uctile::ngspice::settings race]
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "race: SIGNOFF_CORNER is not set"
    }
    set corner $::env(SIGNOFF_CORNER)
    set channel [open [dict get $settings netlist] r]
    set text [read $channel]
    close $channel
    set order [ports $text $cell]
    set limits [limits $corner $cell]
    set setup [dict create header [dict get $settings header] netlist [dict get $settings netlist] \
        cell $cell order $order vdd [dict get $settings vdd] folder [dict get $settings folder] \
        hold_ps [dict map {name limit} $limits {dict get $limit hold_ps}]]

    # Report the hold limits
    set count [worker_count]
    puts "race: $cell at corner $corner, [llength [cases]] cases with D turning $data_delay_ps ps,\
        0 ps and the hold limit after the capture, in $count workers"
    dict for {name limit} $limits {
        puts [format "race: %s hold limit %.1f ps, %s at CKP %.3f ns and D %.3f ns" $name \
            [dict get $limit hold_ps] [dict get $limit table] [dict get $limit ckp_ns] [dict get $limit d_ns]]
    }

    # Search every case
    set start [clock milliseconds]
    set results [margins $setup $count]
    dict for {name result} $results {
        set flips [expr {[dict get $result result] eq "at_least" ? "none" : "[dict get $result flips_ps] ps"}]
        puts [format "race: %s %s margin %d ps, flips at %s, D at %.1f ps, %d steps" $name \
            [dict get $result result] [dict get $result margin_ps] $flips [dict get $result data_ps] \
            [dict get $result steps]]
    }

    # Pick the least case of each group
    set names [lmap case [cases] {name $case}]
    set late [summary $results $names]
    set edges [summary $results [lmap name [entries $setup] {
        if {$name in $names} continue
        set name
    }]]
    puts "race: least margin set by [dict get $late name]"
    foreach {label suffix} {"0 ps" _at_0ps "the hold limit" _at_hold} {
        set own [summary $results [lmap name $names {string cat $name $suffix}]]
        puts "race: least margin with D at $label is [dict get $own margin_ps] ps, set by [dict get $own name]"
    }
    puts "race: least margin over the data edges at 0 ps and the hold limit set by [dict get $edges name]"

    # Confirm the least case at 20 ps
    foreach case [cases] {
        if {[name $case] eq [dict get $late name]} {
            set confirmed [confirm $setup $case [dict get $results [name $case]]]
        }
    }
    puts "race: wall time [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    puts "margin_ps = [dict get $late margin_ps]"
    puts "failing_cases = [dict get $late failing]"
    puts "margin_data_edges_ps = [dict get $edges margin_ps]"
    puts "failing_data_edge_cases = [dict get $edges failing]"
    puts "confirm_hold = [dict get $confirmed hold]"
    puts "confirm_flip = [dict get $confirmed flip]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--worker" && [llength $argv] == 4} {
        lassign $argv flag setup index count
        if {[catch {
            set count [uctile::number race "the worker count" $count count]
            set index [uctile::number race "the worker index" $index whole]
            if {$index >= $count} {
                error "race: the worker index must be below the worker count $count, got $index"
            }
            uctile::race::worker $setup $index $count
        } message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/race.tcl CELL"
        exit 2
    }
    if {[catch {uctile::race::bench [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
