# Clock-edge bench of the bit slice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root char specify.tcl]
source [file join $root study extraction.tcl]

namespace eval uctile::clock_edge {
    namespace export entries timeline waveforms deck judge search least summary \
        read_library library interpolate hold_ps ck_wiring_ff probe bench mismatch

    variable ports {D CK Q VDD VSS}
    variable cases {hold_limit after_20ps slow_fall}
    variable values {1 0}

    # Search over the CK edge (20 to 80 %, ps)
    variable top_factor 4
    variable scan_points 16
    variable resolution_ps 1
    variable parallel_runs 3

    # Timeline of a transient (ps, 50 % points). A fast pulse stores the
    # complement of the first captured value, D takes that value at the
    # setup time, and two cycles follow, capturing 1 and then 0.
    variable pre_rise_ps 200
    variable pre_fall_ps 1200
    variable setup_ps 1700
    variable first_ramp_ps 3000
    variable high_ps 2000
    variable low_ps 1500

    # Q is judged from settle_ps after each rising ramp ends. This must
    # exceed CK to Q at the slow corner, which was 470 ps with Q falling on
    # the schematic at a 150 ps edge.
    variable settle_ps 1000

    variable data_delay_ps 20
    variable data_ramp_ps 20
    variable load_ff 5

    # At a 10 ps time step the split-clock form's threshold in the 20 ps
    # case lay 4 ps early; at 2 ps it lies within 2 ps of its place at a
    # 0.5 ps step.
    variable step_ps 2
    variable edge_tolerance 0.01

    variable library_folder [file join [file dirname [file dirname [file normalize [info script]]]] lib]
}

# Full ramp of an edge given from 20 to 80 %
proc uctile::clock_edge::ramp_ps {edge} {
    expr {$edge / 0.6}
}

# Result names, a case at each data value, in the order of the probe bits
proc uctile::clock_edge::entries {{cases {}}} {
    variable values
    if {![llength $cases]} {
        set cases $uctile::clock_edge::cases
    }
    set names {}
    foreach case $cases {
        foreach value $values {
            lappend names ${case}_d$value
        }
    }
    return $names
}

# Times of one transient at a CK edge, with the fastest edge for the edges
# that are not under test. Each cycle gives the 50 % points of its rising
# and falling CK edges, the window in which Q is judged and the start of
# its rising ramp.
proc uctile::clock_edge::timeline {edge fastest} {
    variable pre_rise_ps
    variable pre_fall_ps
    variable first_ramp_ps
    variable high_ps
    variable low_ps
    variable settle_ps
    set slow [ramp_ps [uctile::number clock_edge "the CK edge" $edge positive]]
    set fast [ramp_ps [uctile::number clock_edge "the fastest CK edge" $fastest positive]]
    if {$fast > $pre_fall_ps - $pre_rise_ps} {
        error "clock_edge: the fastest CK edge of $fastest ps does not fit the first pulse"
    }
    set cycles {}
    set start $first_ramp_ps
    foreach value {1 0} {
        set rise [expr {$start + $slow / 2.0}]
        set fall [expr {$rise + $slow + $high_ps}]
        lappend cycles [dict create value $value start $start rise $rise fall $fall \
            from [expr {$rise + $slow / 2.0 + $settle_ps}] to [expr {$fall + $slow / 2.0 + $settle_ps}]]
        set start [expr {$fall + $slow / 2.0 + $low_ps}]
    }
    dict create slow $slow fast $fast cycles $cycles stop [dict get [lindex $cycles end] to]
}

# Hold limit (ps after the rising edge) at which D may leave a captured
# value, from the hold_rising table of the way D moves
proc uctile::clock_edge::hold_ps {library value edge} {
    variable data_ramp_ps
    set table [expr {$value ? "fall_constraint" : "rise_constraint"}]
    set index [lindex [dict get $library tables $table index] 0]

    # Past the table the value at its slowest CK point is used, never an
    # extrapolation, because the slice is not characterised there
    set clock [expr {$edge / 1000.0}]
    if {$clock < [lindex $index 0] * (1 - 1e-9)} {
        error "clock_edge: a CK edge of $edge ps is faster than the hold table's first point of [lindex $index 0] ns"
    }
    set clock [expr {min(max($clock, [lindex $index 0]), [lindex $index end])}]
    set hold [interpolate [dict get $library tables $table] $clock [expr {0.6 * $data_ramp_ps / 1000.0}] \
        "hold_rising $table"]
    expr {round($hold * 1e6) / 1000.0}
}

# D's moves (50 %, ps) of a case in each cycle of a timeline
proc uctile::clock_edge::moves {case timeline library edge} {
    variable data_delay_ps
    variable data_ramp_ps
    variable low_ps
    set slow [dict get $timeline slow]
    set moves {}
    foreach cycle [dict get $timeline cycles] {
        dict with cycle {}
        switch -- $case {
            hold_limit {
                set move [expr {$rise + [hold_ps $library $value $edge]}]
            }
            after_20ps {
                set move [expr {$rise + $data_delay_ps}]
            }
            slow_fall {
                set move [expr {($from + $fall - $slow / 2.0) / 2.0}]
            }
            default {
                error "clock_edge: unknown case '$case', expected one of [join $uctile::clock_edge::cases {, }]"
            }
        }

        # Keep D within its own cycle
        set earliest [expr {$start - $low_ps / 2.0}]
        set latest [expr {$fall - $slow / 2.0 - $data_ramp_ps}]
        if {$move < $earliest || $move > $latest} {
            error [format "clock_edge: case %s moves D %.1f ps after the rising edge, outside %.1f to %.1f ps" \
                $case [expr {$move - $rise}] [expr {$earliest - $rise}] [expr {$latest - $rise}]]
        }
        lappend moves $move
    }
    return $moves
}

# Piecewise-linear CK and D of each case at one edge. The case slow_fall
# takes the edge on its falling CK and the fastest edge on its rising one;
# the others take it on the rising CK. D starts at 0, takes 1 at the setup
# time, and moves to the complement of each captured value at the case's
# own time.
proc uctile::clock_edge::waveforms {cases edge fastest library vdd} {
    variable pre_rise_ps
    variable pre_fall_ps
    variable setup_ps
    variable data_ramp_ps
    set timeline [timeline $edge $fastest]
    dict with timeline {}

    # Build the clocks
    set clocks {}
    foreach {name rising falling} [list ck_rise $slow $fast ck_fall $fast $slow] {
        set points [list 0 0 [expr {$pre_rise_ps - $fast / 2.0}] 0 [expr {$pre_rise_ps + $fast / 2.0}] $vdd \
            [expr {$pre_fall_ps - $fast / 2.0}] $vdd [expr {$pre_fall_ps + $fast / 2.0}] 0]
        foreach cycle $cycles {
            set rise [dict get $cycle rise]
            set fall [dict get $cycle fall]
            lappend points [expr {$rise - $rising / 2.0}] 0 [expr {$rise + $rising / 2.0}] $vdd \
                [expr {$fall - $falling / 2.0}] $vdd [expr {$fall + $falling / 2.0}] 0
        }
        dict set clocks $name $points
    }

    # Build one D for each case
    set half [expr {$data_ramp_ps / 2.0}]
    set data {}
    foreach case $cases {
        set points [list 0 0 [expr {$setup_ps - $half}] 0 [expr {$setup_ps + $half}] $vdd]
        foreach move [moves $case $timeline $library $edge] cycle $cycles {
            set before [expr {[dict get $cycle value] ? $vdd : 0}]
            set after [expr {$vdd - $before}]
            lappend points [expr {$move - $half}] $before [expr {$move + $half}] $after
        }
        dict set data $case [dict create clock [expr {$case eq "slow_fall" ? "ck_fall" : "ck_rise"}] \
            points $points]
    }
    dict create clocks $clocks data $data timeline $timeline
}

# Deck of some cases at one edge, one copy of the slice a case. Setup holds
# the header and netlist paths, the cell, its port order, the supply, the
# library and the fastest edge. With delays set, the first copy's CK to Q
# is measured at both captures.
proc uctile::clock_edge::deck {setup cases edge {delays 0}} {
    variable load_ff
    variable step_ps
    dict with setup {}
    set wave [waveforms $cases $edge $fastest_ps $library $vdd]
    set timeline [dict get $wave timeline]
    set lines [list "* clock edge [join $cases {, }] at [format %.3f $edge] ps" \
        ".include $header" \
        ".include $netlist" \
        "Vvdd vdd 0 $vdd" \
        "Vvss vss 0 0"]
    set used [lsort -unique [lmap case $cases {dict get $wave data $case clock}]]
    foreach clock $used {
        lappend lines "V$clock $clock 0 [uctile::ngspice::pwl_ps [dict get $wave clocks $clock]]"
    }
    set copy 0
    foreach case $cases {
        set clock [dict get $wave data $case clock]
        set nets [lmap port $order {
            switch -- $port {
                D { string cat d$copy }
                Q { string cat q$copy }
                CK { set clock }
                default { string tolower $port }
            }
        }]
        lappend lines "Vd$copy d$copy 0 [uctile::ngspice::pwl_ps [dict get $wave data $case points]]" \
            "Xdut$copy [join $nets { }] $cell" \
            "Cload$copy q$copy 0 ${load_ff}f"
        incr copy
    }

    # Measure each clock's edge under test, and Q in each window
    lappend lines ".control" "tran ${step_ps}p [dict get $timeline stop]p"
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    foreach clock $used {
        if {$clock eq "ck_rise"} {
            lappend lines "meas tran edge_$clock trig v($clock) val=$low rise=2 targ v($clock) val=$high rise=2"
        } else {
            lappend lines "meas tran edge_$clock trig v($clock) val=$high fall=2 targ v($clock) val=$low fall=2"
        }
    }
    for {set index 0} {$index < $copy} {incr index} {
        foreach cycle [dict get $timeline cycles] {
            dict with cycle {}
            set kind [expr {$value ? "min" : "max"}]
            lappend lines "meas tran q${index}_d$value $kind v(q$index) from=${from}p to=${to}p"
        }
    }
    if {$delays} {
        set clock [dict get $wave data [lindex $cases 0] clock]
        set half [expr {$vdd / 2.0}]
        lassign [dict get $timeline cycles] one zero
        lappend lines "meas tran clock_to_q_rise trig v($clock) val=$half rise=2\
                targ v(q0) val=$half rise=1 td=[dict get $one start]p" \
            "meas tran clock_to_q_fall trig v($clock) val=$half rise=3\
                targ v(q0) val=$half fall=1 td=[dict get $zero start]p"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Judge one transient: whether each copy kept each captured value through
# its window, within 10 % of that rail. Each clock's edge must be the one
# asked for, so that the waveform itself is checked. Returns the bits in
# the order of the entries, the measured edges (ps) and each result's
# margin to its band (V).
proc uctile::clock_edge::judge {output cases edge vdd} {
    variable values
    variable edge_tolerance
    set clocks [lsort -unique [lmap case $cases {expr {$case eq "slow_fall" ? "ck_fall" : "ck_rise"}}]]
    set names [lmap clock $clocks {string cat edge_$clock}]
    set copy 0
    foreach case $cases {
        foreach value $values {
            lappend names q${copy}_d$value
        }
        incr copy
    }
    set measured [uctile::ngspice::measures $output $names]

    set edges [dict create]
    foreach clock $clocks {
        set found [expr {[dict get $measured edge_$clock] * 1e12}]
        if {abs($found - $edge) > $edge_tolerance * $edge} {
            error [format "clock_edge: %s has a %.3f ps edge where %.3f ps was asked for" $clock $found $edge]
        }
        dict set edges $clock $found
    }

    set held {}
    set margins {}
    set copy 0
    foreach case $cases {
        foreach value $values {
            set q [dict get $measured q${copy}_d$value]
            set margin [expr {$value ? $q - 0.9 * $vdd : 0.1 * $vdd - $q}]
            lappend held [expr {$margin > 0}]
            lappend margins $margin
        }
        incr copy
    }
    dict create held $held edges $edges margins $margins
}

# Find, for each of count results, the slowest CK edge up to which it
# holds at every edge tried, from fastest to top (ps). Probe, a command
# prefix, is given a list of edges and, for each edge, the indices of the
# results wanted there. It returns one list of count entries an edge, 0 or
# 1 for a wanted result and 0, 1 or - for any other. The range is scanned
# at a fixed count of points in one call, so that the scan runs in
# parallel, and each result's bracket of its last hold below its first
# failure is then bisected to the resolution, the brackets together. A
# result that holds at every point is at least the top; one that fails at
# the fastest edge fails. Steps counts the edges probed.
proc uctile::clock_edge::search {probe count fastest top {resolution 1} {points 16}} {
    set count [uctile::number clock_edge "the count of results" $count count]
    set fastest [uctile::number clock_edge "the fastest edge" $fastest positive]
    set top [uctile::number clock_edge "the top edge" $top positive]
    set resolution [uctile::number clock_edge "the resolution" $resolution positive]
    set points [uctile::number clock_edge "the count of scan points" $points count]
    if {$top <= $fastest} {
        error "clock_edge: the top edge of $top ps is not above the fastest edge of $fastest ps"
    }

    # Scan the whole range
    set edges {}
    for {set point 0} {$point < $points} {incr point} {
        lappend edges [expr {$fastest + ($top - $fastest) * $point / double($points)}]
    }
    lappend edges $top
    set every {}
    for {set copy 0} {$copy < $count} {incr copy} {
        lappend every $copy
    }
    set scanned [Probe $probe $edges [lrepeat [llength $edges] $every] $count]
    set steps [llength $edges]
    set low {}
    set high {}
    for {set copy 0} {$copy < $count} {incr copy} {
        set bottom {}
        set first {}
        foreach edge $edges bits $scanned {
            if {![lindex $bits $copy]} {
                set first $edge
                break
            }
            set bottom $edge
        }
        lappend low $bottom
        lappend high $first
    }

    # Bisect every wide bracket at once, one edge a bracket, and narrow each
    # bracket by every edge inside it, the fastest first
    set limit [expr {$steps + $count * (max(0, int(ceil(log(($top - $fastest) / $points / $resolution) / log(2)))) + 1)}]
    while 1 {
        set middles {}
        foreach bottom $low first $high {
            if {$bottom ne {} && $first ne {} && $first - $bottom > $resolution} {
                set middle [expr {($bottom + $first) / 2.0}]
                if {$middle ni $middles} {
                    lappend middles $middle
                }
            }
        }
        if {![llength $middles]} {
            break
        }
        if {$steps + [llength $middles] > $limit} {
            error "clock_edge: bisection did not close within $limit steps"
        }
        set middles [lsort -real $middles]
        set wanted [lmap middle $middles {
            set inside {}
            for {set copy 0} {$copy < $count} {incr copy} {
                if {[lindex $low $copy] ne {} && [lindex $high $copy] ne {}
                        && $middle > [lindex $low $copy] && $middle < [lindex $high $copy]} {
                    lappend inside $copy
                }
            }
            set inside
        }]
        set found [Probe $probe $middles $wanted $count]
        incr steps [llength $middles]
        foreach middle $middles bits $found {
            for {set copy 0} {$copy < $count} {incr copy} {
                set bottom [lindex $low $copy]
                set first [lindex $high $copy]
                if {$bottom eq {} || $first eq {} || $middle <= $bottom || $middle >= $first} {
                    continue
                }
                if {[lindex $bits $copy]} {
                    lset low $copy $middle
                } else {
                    lset high $copy $middle
                }
            }
        }
    }

    lmap bottom $low first $high {
        if {$bottom eq {}} {
            dict create result fails edge_ps 0 fails_ps $fastest steps $steps
        } elseif {$first eq {}} {
            dict create result at_least edge_ps $top fails_ps {} steps $steps
        } else {
            dict create result found edge_ps $bottom fails_ps $first steps $steps
        }
    }
}

proc uctile::clock_edge::Probe {probe edges wanted count} {
    set found [{*}$probe $edges $wanted]
    set valid [expr {![catch {llength $found} length] && $length == [llength $edges]}]
    if {$valid} {
        foreach bits $found indices $wanted {
            if {[catch {llength $bits} length] || $length != $count} {
                set valid 0
                break
            }
            set copy 0
            foreach bit $bits {
                if {$copy in $indices ? $bit ni {0 1} : $bit ni {0 1 -}} {
                    set valid 0
                }
                incr copy
            }
        }
    }
    if {!$valid} {
        error "clock_edge: probe at [join $edges {, }] ps gave '$found', not one list of $count entries an edge,\
            each 0 or 1 where it is wanted"
    }
    return $found
}

# Pick the result of the slowest holding edge that is least, from a dict
# of name to search result. A failing result is least of all; among equal
# edges the first is kept.
proc uctile::clock_edge::least {results} {
    if {![dict size $results]} {
        error "clock_edge: no results to pick from"
    }
    set best {}
    dict for {name result} $results {
        set edge [uctile::number clock_edge "the edge of $name" [dict get $result edge_ps] nonnegative]
        if {[dict get $result result] eq "fails"} {
            set edge -1
        }
        if {$best eq {} || $edge < $least} {
            set best $name
            set least $edge
        }
    }
    return $best
}

# The figures over every result: the name that sets the slowest holding
# edge, that edge (0 when any result fails at the fastest edge), the count
# failing there and whether every result held to the top
proc uctile::clock_edge::summary {results} {
    set name [least $results]
    set failing 0
    set topped 1
    dict for {entry result} $results {
        incr failing [expr {[dict get $result result] eq "fails"}]
        set topped [expr {$topped && [dict get $result result] eq "at_least"}]
    }
    dict create name $name failing $failing holds_to_top $topped \
        edge_ps [expr {$failing ? 0 : [dict get $results $name edge_ps]}]
}

# Value of a constraint table at a CK transition and a D transition (ns,
# 20 to 80 %), by bilinear interpolation between the grid points around
# it. A point outside the index is refused.
proc uctile::clock_edge::interpolate {table clock data {label table}} {
    set wanted {related_pin_transition constrained_pin_transition}
    if {[dict get $table variables] ne $wanted} {
        error "clock_edge: the $label has variables '[dict get $table variables]', expected '$wanted'"
    }
    lassign [dict get $table index] rows columns
    lassign [Between $rows $clock "CK transition" $label] row next_row across
    lassign [Between $columns $data "D transition" $label] column next_column down
    set values [dict get $table values]
    set first [expr {(1 - $down) * [lindex $values $row $column] + $down * [lindex $values $row $next_column]}]
    set second [expr {(1 - $down) * [lindex $values $next_row $column] + $down * [lindex $values $next_row $next_column]}]
    expr {(1 - $across) * $first + $across * $second}
}

# Grid points around a value and its fraction of the way between them
proc uctile::clock_edge::Between {points value what label} {
    set value [uctile::number clock_edge "the $what" $value]
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index] <= [lindex $points $index-1]} {
            error "clock_edge: the $label index of the $what does not rise: [join $points {, }]"
        }
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$value < $first || $value > $last} {
        error "clock_edge: the $what of $value ns is outside the $label index, $first to $last ns"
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

# What the bench takes from a Liberty text: the CK max_transition, the
# fastest CK transition of the hold tables of D, and those tables. The
# bench gives every transition from 20 to 80 % and every time in ps, so
# the library must use the same thresholds and time in ns.
proc uctile::clock_edge::read_library {text cell} {
    set library [uctile::specify::read_liberty $text]
    foreach {name wanted} {time_unit 1ns input_threshold_pct_rise 50 input_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1} {
        set value [uctile::specify::attribute $library $name]
        if {$name eq "time_unit" ? $value ne $wanted : [uctile::number clock_edge "the library's $name" $value] != $wanted} {
            error "clock_edge: the library's $name is $value, where the bench needs $wanted"
        }
    }
    set group [uctile::specify::cell $library $cell]
    set clock [uctile::specify::pin $group CK]
    set max [uctile::number clock_edge "the CK max_transition of $cell" \
        [uctile::specify::attribute $clock max_transition] positive]
    set timing [uctile::specify::timing [uctile::specify::pin $group D] CK hold_rising]
    set where "cell $cell pin D hold_rising from CK"

    set tables [dict create]
    set fastest {}
    foreach name {rise_constraint fall_constraint} {
        set table [uctile::specify::table $library $timing $name $where]
        if {[dict get $table variables] ne {related_pin_transition constrained_pin_transition}} {
            error "clock_edge: $where $name has variables '[dict get $table variables]',\
                expected 'related_pin_transition constrained_pin_transition'"
        }
        set first [lindex [dict get $table index] 0 0]
        if {$fastest eq {} || $first < $fastest} {
            set fastest $first
        }
        dict set tables $name $table
    }
    dict create max_transition_ns $max fastest_ns [expr {double($fastest)}] tables $tables
}

# The Liberty of a signoff corner, from lib or another folder, read
proc uctile::clock_edge::library {corner cell {folder {}}} {
    variable library_folder
    if {$folder eq {}} {
        set folder $library_folder
    }
    uctile::ngspice::corner $corner
    set path [file join $folder uctile_$corner.lib]
    if {![file isfile $path] || ![file readable $path]} {
        error "clock_edge: there is no readable Liberty for corner $corner at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {read_library $text $cell} library]} {
        error "clock_edge: cannot take the CK edges and hold limits of $cell from $path:\
            [regsub {^clock_edge: } $library {}]"
    }
    return $library
}

# Sum of every capacitor with a terminal on net CK, or on a piece of it,
# in the cell's subcircuit (fF). The subcircuit is written to the folder
# alone, because the netlist reader takes a file and every card in it.
proc uctile::clock_edge::ck_wiring_ff {text cell folder} {
    set block [uctile::ngspice::subcircuit $text $cell]
    set path [file join $folder ck_wiring.spice]
    set channel [open $path w]
    puts $channel $block
    close $channel
    set total 0.0
    foreach capacitor [dict get [uctile::extraction::read_parasitics $path] capacitors] {
        set a [string tolower [dict get $capacitor a]]
        set b [string tolower [dict get $capacitor b]]
        if {[uctile::extraction::on_net $a ck] || [uctile::extraction::on_net $b ck]} {
            set total [expr {$total + [dict get $capacitor fF]}]
        }
    }
    return $total
}

# Simulate each wanted case at each of some edges, one deck a case and
# edge in a folder of its own, at most parallel_runs at a time. Returns the
# entries of each edge in the order of the results, - for a case not
# simulated. Each clock edge that ngspice measured is kept in Measured.
# A case has a deck of its own, so that no other case's source moves the
# time points of its transient.
proc uctile::clock_edge::probe {setup edges wanted} {
    variable cases
    variable values
    variable parallel_runs
    variable Measured
    set width [llength $values]
    set jobs {}
    set runs {}
    foreach edge $edges indices $wanted {
        set chosen [lsort -unique [lmap index $indices {lindex $cases [expr {$index / $width}]}]]
        foreach case $chosen {
            set name [format "edge_%.3fps_%s" $edge $case]
            lappend jobs [list [file join [dict get $setup folder] $name] $name [deck $setup [list $case] $edge]]
        }
        lappend runs $chosen
    }
    set outputs [uctile::ngspice::run_all $jobs $parallel_runs]
    lmap edge $edges chosen $runs {
        set bits {}
        foreach case $cases {
            if {$case ni $chosen} {
                lappend bits {*}[lrepeat $width -]
                continue
            }
            set judged [judge [dict get $outputs [format "edge_%.3fps_%s" $edge $case]] [list $case] $edge \
                [dict get $setup vdd]]
            dict for {clock measured} [dict get $judged edges] {
                dict set Measured $edge $clock $measured
            }
            lappend bits {*}[dict get $judged held]
        }
        puts [format "clock_edge: %.1f ps edge, held %s" $edge [join $bits { }]]
        flush stdout
        set bits
    }
}

# Settings, netlist, port order and Liberty of a run as signoff starts it
proc uctile::clock_edge::prepare {cell folder} {
    set settings [uctile::ngspice::settings clock_edge]
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "clock_edge: SIGNOFF_CORNER is not set"
    }
    set corner $::env(SIGNOFF_CORNER)
    uctile::ngspice::corner $corner
    set channel [open [dict get $settings netlist] r]
    set text [read $channel]
    close $channel
    if {[catch {uctile::ngspice::ports $text $cell $uctile::clock_edge::ports} order]} {
        error [regsub {^ngspice:} $order clock_edge:]
    }
    set library [library $corner $cell $folder]
    set setup [dict create header [dict get $settings header] netlist [dict get $settings netlist] \
        cell $cell order $order vdd [dict get $settings vdd] folder [dict get $settings folder] \
        library $library fastest_ps [expr {1000.0 * [dict get $library fastest_ns]}]]
    list $setup $corner $text
}

# Run the bench as signoff does, at the corner it set
proc uctile::clock_edge::bench {cell {folder {}}} {
    variable top_factor
    variable resolution_ps
    variable scan_points
    variable Measured
    lassign [prepare $cell $folder] setup corner text
    set library [dict get $setup library]
    set max [dict get $library max_transition_ns]
    set fastest [dict get $setup fastest_ps]
    set top [expr {$top_factor * $max * 1000.0}]
    set wiring [ck_wiring_ff $text $cell [dict get $setup folder]]

    # Report the limits taken from the Liberty
    puts [format "clock_edge: %s at corner %s, CK edges from %.1f ps to %.1f ps (%d times max_transition %.4f ns),\
        resolution %g ps" $cell $corner $fastest $top $top_factor $max $resolution_ps]
    foreach value {1 0} {
        puts [format "clock_edge: hold limit of D leaving %d is %.1f ps at the fastest edge and %.1f ps at max_transition" \
            $value [hold_ps $library $value $fastest] [hold_ps $library $value [expr {$max * 1000.0}]]]
    }
    set last [lindex [dict get $library tables fall_constraint index] 0 end]
    if {$top > $last * 1000.0} {
        puts [format "clock_edge: above %.1f ps, the slowest CK point of the hold tables, the hold limit is that point's" \
            [expr {$last * 1000.0}]]
    }

    # Search every case
    set start [clock milliseconds]
    set Measured [dict create]
    set names [entries]
    set found [search [list uctile::clock_edge::probe $setup] [llength $names] $fastest $top \
        $resolution_ps $scan_points]
    set results [dict create]
    foreach name $names result $found {
        dict set results $name $result
        set fails [expr {[dict get $result fails_ps] eq {} ? "none" : [format "%.1f ps" [dict get $result fails_ps]]}]
        puts [format "clock_edge: %s %s, holds to %.1f ps, fails at %s, %d steps" $name [dict get $result result] \
            [dict get $result edge_ps] $fails [dict get $result steps]]
    }
    set summary [summary $results]
    set slowest [dict get $summary edge_ps]
    puts "clock_edge: the slowest holding edge is set by [dict get $summary name]"
    if {[dict get $summary holds_to_top]} {
        puts "clock_edge: every case held at every edge up to the top, so the slowest holding edge is at least the top"
    }
    set measured 0.0
    if {[dict exists $Measured $slowest]} {
        set measured [tcl::mathfunc::min {*}[dict values [dict get $Measured $slowest]]]
    }
    puts "clock_edge: wall time [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

    puts [format "slowest_edge_ns = %.4f" [expr {$slowest / 1000.0}]]
    puts [format "measured_edge_ns = %.4f" [expr {$measured / 1000.0}]]
    puts "holds_to_top = [dict get $summary holds_to_top]"
    puts [format "max_transition_ns = %.4f" $max]
    puts [format "edge_ratio = %.4f" [expr {$slowest / 1000.0 / $max}]]
    puts "failing_at_fastest = [dict get $summary failing]"
    puts [format "ck_wiring_ff = %.4f" $wiring]
}

# Run the hold-limit case alone at the CK max_transition, once, as one
# mismatch sample of signoff's
proc uctile::clock_edge::mismatch {cell {folder {}}} {
    lassign [prepare $cell $folder] setup corner
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set channel [open [dict get $setup header] r]
    set header [read $channel]
    close $channel
    set drawn [regexp -line {^\s*\.lib\s.*_mismatch\s*$} $header]
    if {$seed ne "" && !$drawn} {
        error "clock_edge: SIGNOFF_SEED is $seed, but the header loads no mismatch section"
    }
    set max [dict get $setup library max_transition_ns]
    set edge [expr {$max * 1000.0}]
    puts [format "clock_edge: %s at corner %s, hold-limit case at the CK max_transition of %.4f ns, %s" $cell $corner $max \
        [expr {$seed eq "" ? "nominal devices" : "mismatch sample of seed $seed"}]]

    set name hold_limit
    set output [uctile::ngspice::run [file join [dict get $setup folder] $name] $name \
        [deck $setup {hold_limit} $edge 1]]
    set judged [judge $output {hold_limit} $edge [dict get $setup vdd]]
    set delays [uctile::ngspice::measures $output {clock_to_q_rise clock_to_q_fall}]
    foreach value {1 0} held [dict get $judged held] margin [dict get $judged margins] {
        puts [format "clock_edge: D leaving %d at %.1f ps held %d, Q %.4f V inside its band" $value \
            [hold_ps [dict get $setup library] $value $edge] $held $margin]
    }

    puts "holds = [expr {[lsearch [dict get $judged held] 0] < 0}]"
    puts [format "q_margin_v = %.6f" [tcl::mathfunc::min {*}[dict get $judged margins]]]
    puts [format "clock_to_q_rise_ps = %.3f" [expr {[dict get $delays clock_to_q_rise] * 1e12}]]
    puts [format "clock_to_q_fall_ps = %.3f" [expr {[dict get $delays clock_to_q_fall] * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/clock_edge.tcl ?--mismatch? ?--library FOLDER? CELL"
    set mode bench
    set folder {}
    set words $argv
    while {[string match --* [lindex $words 0]]} {
        switch -- [lindex $words 0] {
            --mismatch {
                set mode mismatch
                set words [lrange $words 1 end]
            }
            --library {
                if {[llength $words] < 2} {
                    puts stderr $usage
                    exit 2
                }
                set folder [file normalize [lindex $words 1]]
                set words [lrange $words 2 end]
            }
            default {
                puts stderr $usage
                exit 2
            }
        }
    }
    if {[llength $words] != 1} {
        puts stderr $usage
        exit 2
    }
    if {[catch {uctile::clock_edge::$mode [lindex $words 0] $folder} message]} {
        puts stderr $message
        exit 1
    }
}
