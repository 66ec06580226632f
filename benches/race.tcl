# Race bench of the bit slice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches ngspice.tcl]

namespace eval uctile::race {
    namespace export cases range_ps waveforms deck holds search least ports read_results margins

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

# Piecewise-linear clocks and data for one case at one skew (ps). CKP
# rises at 500 ps and 2500 ps and falls at 1500 ps and 3500 ps. The
# first rising edge stores the complement of the value, the second
# captures the value, and D is complemented 20 ps after it. CKN is the
# complement of CKP, with the chosen CKP edge's partner moved by the
# skew (CKN minus CKP, so a positive skew makes CKN late). A skew past
# the case's range would run the moved edge into its neighbour.
proc uctile::race::waveforms {case skew vdd} {
    variable period_ps
    variable first_edge_ps
    variable data_delay_ps
    variable data_ramp_ps
    dict with case {}
    if {abs([uctile::number race skew $skew]) > [range_ps $edge]} {
        error "race: skew $skew ps is not within the range of [range_ps $edge] ps"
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
    set before [expr {$value ? 0 : $vdd}]
    set after [expr {$value ? $vdd : 0}]
    set setup [expr {$first_edge_ps + $high}]
    set change [expr {$first_edge_ps + $period_ps + $data_delay_ps}]
    set d [list 0 $before \
        [expr {$setup - $data_ramp_ps / 2.0}] $before [expr {$setup + $data_ramp_ps / 2.0}] $after \
        [expr {$change - $data_ramp_ps / 2.0}] $after [expr {$change + $data_ramp_ps / 2.0}] $before]

    # Sample Q after the edge that follows the capture, before the next
    set sample [expr {$first_edge_ps + 2 * $period_ps - 2 * $half - 50}]
    return [dict create ckp $ckp ckn $ckn d $d sample $sample \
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
# the cell, its port order and the supply.
proc uctile::race::deck {setup case skew} {
    variable load_ff
    variable step_ps
    dict with setup {}
    set wave [waveforms $case $skew $vdd]
    set nets [lmap port $order {string tolower $port}]
    set lines [list "* race [name $case] skew $skew ps" \
        ".include $header" \
        ".include $netlist" \
        "Vvdd vdd 0 $vdd" \
        "Vvss vss 0 0" \
        "Vckp ckp 0 [uctile::ngspice::pwl_ps [dict get $wave ckp]]" \
        "Vckn ckn 0 [uctile::ngspice::pwl_ps [dict get $wave ckn]]" \
        "Vd d 0 [uctile::ngspice::pwl_ps [dict get $wave d]]" \
        "Xdut [join $nets { }] $cell" \
        "Cload q 0 ${load_ff}f" \
        ".control" \
        "tran ${step_ps}p [dict get $wave stop]p" \
        "meas tran q_end find v(q) at=[dict get $wave sample]p" \
        ".endc" ".end"]
    return [join $lines \n]
}

# Did Q keep the captured value? It must lie within 10 % of that rail.
proc uctile::race::holds {output value vdd} {
    set q [dict get [uctile::ngspice::measures $output q_end] q_end]
    if {$value} {
        return [expr {$q > 0.9 * $vdd}]
    }
    return [expr {$q < 0.1 * $vdd}]
}

# Find the largest skew magnitude up to which probe (a command prefix
# given the skew in ps) returns 1 at every point tried, over 0 to range.
# A race can hold again near the range end, where the moved edge leaves
# the slave too short a phase to take the corrupted master, so the range
# is scanned upwards at a fixed number of points for the first failure,
# and that bracket is bisected. A case that holds at every point is
# reported as at least the range; one that fails at zero as failing.
proc uctile::race::search {probe range {resolution 1} {points 16}} {
    foreach {name value} [list range $range resolution $resolution points $points] {
        uctile::number race "the $name" $value count
    }
    set steps 1
    if {![Probe $probe 0]} {
        return [dict create result fails margin_ps 0 flips_ps 0 steps $steps]
    }

    # Scan for the first failure
    set low 0
    set high {}
    for {set point 1} {$point <= $points} {incr point} {
        set skew [expr {($range * $point + $points - 1) / $points}]
        if {$skew <= $low} {
            continue
        }
        incr steps
        if {![Probe $probe $skew]} {
            set high $skew
            break
        }
        set low $skew
    }
    if {$high eq {}} {
        return [dict create result at_least margin_ps $range flips_ps {} steps $steps]
    }

    # Bisect the bracket
    set limit [expr {$steps + int(ceil(log(double($high - $low) / $resolution) / log(2))) + 1}]
    while {$high - $low > $resolution} {
        if {$steps >= $limit} {
            error "race: bisection did not close within $limit steps"
        }
        set middle [expr {($low + $high) / 2}]
        if {[Probe $probe $middle]} {
            set low $middle
        } else {
            set high $middle
        }
        incr steps
    }
    return [dict create result found margin_ps $low flips_ps $high steps $steps]
}

proc uctile::race::Probe {probe skew} {
    set held [{*}$probe $skew]
    if {$held ni {0 1}} {
        error "race: probe at $skew ps gave '$held', not 0 or 1"
    }
    return $held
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

# Simulate one case at one skew magnitude in the setup's folder
proc uctile::race::probe {setup case magnitude} {
    set skew [expr {[dict get $case sign] * $magnitude}]
    set output [uctile::ngspice::run [dict get $setup folder] [name $case]_${magnitude}ps \
        [deck $setup $case $skew]]
    holds $output [dict get $case value] [dict get $setup vdd]
}

# Search the cases whose index modulo count is the worker's index, and
# print each result as a line that read_results takes
proc uctile::race::worker {setup index count} {
    variable resolution_ps
    variable scan_points
    set number 0
    foreach case [cases] {
        if {$number % $count == $index} {
            set result [search [list uctile::race::probe $setup $case] \
                [range_ps [dict get $case edge]] $resolution_ps $scan_points]
            puts [list result [name $case] $result]
            flush stdout
        }
        incr number
    }
}

# Take the result lines of the workers, in the order of the cases. Every
# case must come exactly once with a known result and whole numbers of ps.
proc uctile::race::read_results {text} {
    set results [dict create]
    set names [lmap case [cases] {name $case}]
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
        foreach key {result margin_ps flips_ps steps} {
            if {![dict exists $result $key]} {
                error "race: case $name has no $key"
            }
        }
        if {[dict get $result result] ni {found at_least fails}} {
            error "race: garbled result for $name: '$result'"
        }
        uctile::number race "margin_ps of case $name" [dict get $result margin_ps] whole
        uctile::number race "steps of case $name" [dict get $result steps] count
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
# folder, and return the results by case name
proc uctile::race::margins {setup {count {}}} {
    variable script
    if {$count eq {}} {
        set count [worker_count]
    }
    set count [uctile::number race "the number of workers" $count count]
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
    read_results $text
}

# Simulate the least case just inside and just past its margin. A case
# held over its whole range has no edge to confirm.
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
    set own [dict replace $setup folder [file join [dict get $setup folder] confirm]]
    set hold [probe $own $case $inside]
    set output [uctile::ngspice::run [dict get $own folder] [name $case]_${past}ps \
        [deck $own $case [expr {[dict get $case sign] * $past}]]]
    set flip [holds $output [expr {!$value}] $vdd]
    puts "race: [name $case] at $inside ps held $hold, at $past ps flipped $flip"
    return [dict create hold $hold flip $flip]
}

# Run the bench as signoff does, at the corner it set
proc uctile::race::bench {cell} {
    set settings [uctile::ngspice::settings race]
    set channel [open [dict get $settings netlist] r]
    set text [read $channel]
    close $channel
    set setup [dict create header [dict get $settings header] netlist [dict get $settings netlist] \
        cell $cell order [ports $text $cell] vdd [dict get $settings vdd] folder [dict get $settings folder]]

    # Search every case
    set corner [dict get $settings corner]
    set count [worker_count]
    puts "race: $cell at corner $corner, [llength [cases]] cases in $count workers"
    set start [clock milliseconds]
    set results [margins $setup $count]
    dict for {name result} $results {
        set flips [expr {[dict get $result result] eq "at_least" ? "none" : "[dict get $result flips_ps] ps"}]
        puts "race: $name [dict get $result result] margin [dict get $result margin_ps] ps,\
            flips at $flips, [dict get $result steps] steps"
    }

    # Pick the least case
    set failing 0
    dict for {name result} $results {
        incr failing [expr {[dict get $result result] eq "fails"}]
    }
    set name [least $results]
    set result [dict get $results $name]
    set margin [expr {$failing ? 0 : [dict get $result margin_ps]}]
    puts "race: least margin set by $name"

    # Confirm it
    foreach case [cases] {
        if {[name $case] eq $name} {
            set confirmed [confirm $setup $case $result]
        }
    }
    puts "race: wall time [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    puts "margin_ps = $margin"
    puts "failing_cases = $failing"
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
