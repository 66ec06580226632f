# Characterisation decks

source [file join [file dirname [file dirname [file normalize [info script]]]] magic number.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] study extraction.tcl]

namespace eval uctile::char {
    namespace export grid_check pwl edge_time bisection table_names read_table inner_nets

    # Index grids of the tables (ns and pF)
    variable ck_transition_ns {0.01 0.03 0.06 0.1 0.15}
    variable load_pf {0.0005 0.003 0.008 0.016 0.03}
    variable d_transition_ns {0.01 0.1 0.3}
    variable constraint_ck_ns {0.01 0.06 0.15}

    # Largest tables and searches that one corner may run
    variable delay_points 5
    variable constraint_points 3
    variable bisection_steps 6

    # Load on Q while a constraint or a pulse width is searched (pF)
    variable search_load_pf 0.004

    # Data times of the push-out references (ns): setup from D moving at
    # 0.7 ns, before the master opens, and hold from D never moving back
    # before the run ends at 3.4 ns
    variable settled_ns {setup 1.7 hold 1.5}

    # Times of the test edges (ns). Each half period of the delay deck,
    # and each D window of the input deck, is long enough for the slice
    # and 30 fF on Q to settle at every corner, which the characteriser
    # checks at the start and end of every energy window.
    variable half_period_ns 6.0
    variable d_window_ns 4.0
    variable data_edge_ns 0.02

    # A window starts and ends settled when, over the last settle_span_ns,
    # Q moves by at most settled_output_volts and every inner net by at
    # most settled_inner_volts, and the VDD current beyond the leakage at
    # the operating point of the state there, over the whole window, comes
    # to at most settled_fraction of the window's energy plus
    # settled_floor_pj. Inner nets between two devices of a stack creep
    # towards a rail by subthreshold current for tens of ns, by up to about
    # 3 mV in 0.2 ns at the ends of the windows, and draw a few nA from VDD.
    variable settle_span_ns 0.2
    variable settled_output_volts 0.001
    variable settled_inner_volts 0.005
    variable settled_fraction 0.01
    variable settled_floor_pj 0.00002
}

# Refuse an index that is not a short, strictly increasing list of
# positive numbers. A point goes into the decks as written, with a unit
# letter after it, so it must also be a bare decimal with no sign.
proc uctile::char::grid_check {name values limit} {
    if {![llength $values]} {
        error "char: the $name index is empty"
    }
    if {[llength $values] > $limit} {
        error "char: the $name index has [llength $values] points, more than $limit"
    }
    set last {}
    foreach value $values {
        set number [uctile::number char "the $name index point" $value positive]
        if {![regexp {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$} $value]} {
            error "char: the $name index holds '$value', which is not written as a bare decimal"
        }
        if {$last ne {} && $number <= $last} {
            error "char: the $name index is not increasing at $value"
        }
        set last $number
    }
    return $values
}

# A piecewise-linear source from a start level and a list of edges, each
# a time and a level. Times are ngspice expressions in seconds, and ramp
# is the expression of the whole ramp, centred on each edge time.
proc uctile::char::pwl {start edges ramp} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $edges {
        lappend points "{($time)-($ramp)/2}" $level "{($time)+($ramp)/2}" $next
        set level $next
    }
    return "pwl([join $points { }])"
}

# Whole ramp of an edge whose 20 to 80 % time is the named parameter
proc uctile::char::ramp {parameter} {
    return "$parameter/0.6"
}

# Control lines that bisect a parameter between a failing and a passing
# end. Probe is control text that runs one simulation with the parameter
# set and sets the vector 'pass' to 1 or 0; it finds the value of the
# parameter in the shell variable 'value'.
# Both ends are simulated first, and a bracket whose ends agree fails the
# run. Each step halves the bracket, and the passing end is printed as
# name, so the value written is never on the failing side.
proc uctile::char::bisection {name parameter fail pass steps probe} {
    variable bisection_steps
    set count [uctile::number char "the steps of $name" $steps whole]
    if {$count < 1 || $count > $bisection_steps} {
        error "char: a search takes 1 to $bisection_steps steps, not '$steps'"
    }
    foreach {end value} [list failing $fail passing $pass] {
        uctile::number char "the $end end of $name" $value
    }
    if {$fail == $pass} {
        error "char: the bracket of $name is empty"
    }
    # Each run makes a new plot, in which vectors of the last one are
    # gone, so the bracket is kept in shell variables
    set lines [list "* search $name" \
        "set lo = $fail" "set hi = $pass" \
        "alterparam $parameter = \$hi" "set value = \$hi" "reset" {*}$probe \
        "if pass eq 0" "echo \"Error: the passing end of $name fails at \$hi\"" "end" \
        "alterparam $parameter = \$lo" "set value = \$lo" "reset" {*}$probe \
        "if pass eq 1" "echo \"Error: the failing end of $name passes at \$lo\"" "end" \
        "repeat $steps" \
        "let trial = (\$lo + \$hi) / 2" "set trial = \"\$&trial\"" \
        "alterparam $parameter = \$trial" "set value = \$trial" "reset" {*}$probe \
        "if pass eq 1" "set hi = \"\$trial\"" "else" "set lo = \"\$trial\"" "end" \
        "end" \
        "echo \"$name = \$hi\""]
    return $lines
}

# Names of a table's figures, row by row
proc uctile::char::table_names {prefix rows columns} {
    set names {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$columns eq {}} {
            lappend names ${prefix}_$row
            continue
        }
        for {set column 0} {$column < $columns} {incr column} {
            lappend names ${prefix}_${row}_$column
        }
    }
    return $names
}

# Read a table printed as prefix_ROW_COLUMN = value, scaled, as a list of
# rows. With no columns the table is one row over the first index.
proc uctile::char::read_table {output prefix rows columns {scale 1.0}} {
    set values [uctile::ngspice::measures $output [table_names $prefix $rows $columns]]
    if {$columns eq {}} {
        return [list [lmap name [table_names $prefix $rows {}] {
            Scaled $name [dict get $values $name] $scale
        }]]
    }
    set table {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            set name ${prefix}_${row}_$column
            lappend line [Scaled $name [dict get $values $name] $scale]
        }
        lappend table $line
    }
    return $table
}

# A printed figure times its scale, which fails with its name where the
# product overflows
proc uctile::char::Scaled {name value scale} {
    set scaled [expr {$value * $scale}]
    uctile::number char "$name times $scale" $scaled
    return $scaled
}

# Top lines of a deck: models, netlist, supplies and the cell with its
# load. Sources holds a source line for each input port.
proc uctile::char::Top {setup title parameters sources} {
    dict with setup {}
    set nets [lmap port $order {string tolower $port}]
    set lines [list "* $title" ".include $header" ".include $netlist"]
    foreach {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    lappend lines "Vvdd vdd 0 $vdd" "Vvss vss 0 0" {*}$sources \
        "Xdut [join $nets { }] $cell" "Cload q 0 {cl}" ".control"
    return $lines
}

proc uctile::char::Ns {value} {
    format %.6gn $value
}

# Clock nets of a cell from its ports, leading clock first: CK alone, or
# CKP with CKN its complement
proc uctile::char::clock_nets {order} {
    set ports [lmap port $order {string toupper $port}]
    if {"CK" in $ports && "CKP" ni $ports && "CKN" ni $ports} {
        return ck
    }
    if {"CKP" in $ports && "CKN" in $ports && "CK" ni $ports} {
        return {ckp ckn}
    }
    error "char: a cell is clocked by CK alone or by CKP and CKN, not by ports [join $order { }]"
}

# Name of the leading clock pin, as the Liberty writes it
proc uctile::char::clock_pin {setup} {
    string toupper [lindex [clock_nets [dict get $setup order]] 0]
}

# Source lines of the clock: the leading clock from its source text, and
# on a two-phase cell the line given for CKN
proc uctile::char::Clock_lines {setup lead complement} {
    set nets [clock_nets [dict get $setup order]]
    set lines [list "V[lindex $nets 0] [lindex $nets 0] 0 $lead"]
    if {[llength $nets] == 2} {
        lappend lines $complement
    }
    return $lines
}

# Clock sources from the edges of the leading clock. CKN, where there is
# one, is its complement on the same ramps.
proc uctile::char::Clocks {setup edges ramp} {
    set vdd [dict get $setup vdd]
    set complement {}
    foreach {time level} $edges {
        lappend complement $time [expr {$level == 0 ? $vdd : 0}]
    }
    Clock_lines $setup [pwl 0 $edges $ramp] "Vckn ckn 0 [pwl $vdd $complement $ramp]"
}

# Edge windows of the delay deck, each from just before one rising or
# falling clock edge to just before the next: what the edge is, and its
# start and end (ns). The quiet edges are taken two cycles after a
# capture, once the inner nodes of the clocked stacks repeat from cycle to
# cycle.
proc uctile::char::edge_windows {} {
    variable half_period_ns
    set period [expr {2 * $half_period_ns}]
    set windows {}
    foreach {kind start} {q_rise 1 quiet_fall_d1 2.5 quiet_rise_d1 3 q_fall 4 quiet_fall_d0 5.5 quiet_rise_d0 6} {
        set time [expr {0.2 + $start * $period}]
        lappend windows $kind $time [expr {$time + $half_period_ns}]
    }
    return $windows
}

# States of D, CK and Q at the start and at the end of each window of the
# delay deck
proc uctile::char::edge_states {} {
    return {
        q_rise        {{D 1 CK 0 Q 0} {D 1 CK 1 Q 1}}
        quiet_fall_d1 {{D 1 CK 1 Q 1} {D 1 CK 0 Q 1}}
        quiet_rise_d1 {{D 1 CK 0 Q 1} {D 1 CK 1 Q 1}}
        q_fall        {{D 0 CK 0 Q 1} {D 0 CK 1 Q 0}}
        quiet_fall_d0 {{D 0 CK 1 Q 0} {D 0 CK 0 Q 0}}
        quiet_rise_d0 {{D 0 CK 0 Q 0} {D 0 CK 1 Q 0}}
    }
}

# Nets of a netlist's devices other than the supplies and the inputs, as
# the netlist spells them: the inner nets and the outputs, read by the
# study's netlist reader
proc uctile::char::inner_nets {path} {
    set nets {}
    foreach device [uctile::extraction::read_netlist $path] {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {[string tolower $net] ni {d ck ckp ckn vdd vss} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Node of a net in a deck: a port of the cell is the net of the same name
# at the top, and an inner net is reached through the instance Xdut
proc uctile::char::node {setup net} {
    set ports [lmap port [dict get $setup order] {string tolower $port}]
    set net [string tolower $net]
    expr {$net in $ports ? "v($net)" : "v(xdut.$net)"}
}

# Name of a net in a measure: letters, digits and underscores only
proc uctile::char::measure_net {net} {
    regsub -all {[^a-z0-9_]} [string tolower $net] _
}

# Measures of whether the slice is settled at a time (ns): the mean VDD
# current over the span before it, as tail_WHERE_NAME, and each net at
# the time and at the span before, as NET_WHERE_NAME_at and _early
proc uctile::char::settle_probes {setup name where time} {
    variable settle_span_ns
    set early [expr {$time - $settle_span_ns}]
    set lines [list "meas tran tail_${where}_$name avg i(vvdd) from=[Ns $early] to=[Ns $time]"]
    if {![dict exists $setup nets] || ![llength [dict get $setup nets]]} {
        error "char: the setup of [dict get $setup cell] names no nets to check for settling"
    }
    foreach net [dict get $setup nets] {
        set node [node $setup $net]
        set tag [measure_net $net]_${where}_$name
        lappend lines "meas tran ${tag}_at find $node at=[Ns $time]" \
            "meas tran ${tag}_early find $node at=[Ns $early]"
    }
    return $lines
}

# Clock to Q delay and transition over the clock transition and the Q
# load, with the supply energy and the charge of each clock source over
# each clock edge. The clock rises seven times. The first rise stores a
# zero, the second captures a one (Q rises) and the fifth a zero (Q
# falls), and the others hold. D moves only 1 ns into the low phases
# before the second and fifth rises. Each window is probed for settling
# at its start and end.
proc uctile::char::delay_deck {setup transitions loads} {
    variable delay_points
    variable half_period_ns
    variable data_edge_ns
    set clock [clock_pin $setup]
    grid_check "$clock transition" $transitions $delay_points
    grid_check "Q load" $loads $delay_points
    set nets [clock_nets [dict get $setup order]]
    set lead [lindex $nets 0]
    set vdd [dict get $setup vdd]
    set period [expr {2 * $half_period_ns}]
    set edges {}
    for {set cycle 0} {$cycle < 7} {incr cycle} {
        set rise [expr {0.2 + $cycle * $period}]
        lappend edges [Ns $rise] $vdd
        if {$cycle < 6} {
            lappend edges [Ns [expr {$rise + $half_period_ns}]] 0
        }
    }
    set data [list [Ns [expr {0.2 + $half_period_ns + 1.0}]] $vdd \
        [Ns [expr {0.2 + 3 * $period + $half_period_ns + 1.0}]] 0]
    set stop [expr {0.2 + 6 * $period + $half_period_ns}]
    set lines [Top $setup "delay of [dict get $setup cell]" \
        [list tck [Ns [lindex $transitions 0]] cl [lindex $loads 0]p] \
        [list {*}[Clocks $setup $edges [ramp tck]] \
            "Vd d 0 [pwl 0 $data [Ns [expr {$data_edge_ns / 0.6}]]]"]]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set row 0
    foreach transition $transitions {
        set column 0
        set ramp [expr {$transition / 0.6}]
        foreach load $loads {
            set point ${row}_$column
            set capture_one [expr {0.2 + $period - $ramp / 2 - 0.01}]
            set capture_zero [expr {0.2 + 4 * $period - $ramp / 2 - 0.01}]
            lappend lines "alterparam tck = [Ns $transition]" "alterparam cl = ${load}p" "reset" \
                "tran 1p [Ns $stop] 0 5p" \
                "meas tran cell_rise_$point trig v($lead) val=$half rise=1 td=[Ns $capture_one] targ v(q) val=$half rise=1 td=[Ns $capture_one]" \
                "meas tran cell_fall_$point trig v($lead) val=$half rise=1 td=[Ns $capture_zero] targ v(q) val=$half fall=1 td=[Ns $capture_zero]" \
                "meas tran rise_transition_$point trig v(q) val=$low rise=1 td=[Ns $capture_one] targ v(q) val=$high rise=1 td=[Ns $capture_one]" \
                "meas tran fall_transition_$point trig v(q) val=$high fall=1 td=[Ns $capture_zero] targ v(q) val=$low fall=1 td=[Ns $capture_zero]"
            foreach {kind start end} [edge_windows] {
                set from [expr {$start - $ramp / 2 - 0.01}]
                set to [expr {$end - $ramp / 2 - 0.01}]
                lappend lines "meas tran supply_${kind}_$point integ i(vvdd) from=[Ns $from] to=[Ns $to]" \
                    {*}[settle_probes $setup ${kind}_$point start $from] \
                    {*}[settle_probes $setup ${kind}_$point end $to]
                foreach net $nets {
                    lappend lines "meas tran ${net}_${kind}_$point integ i(v$net) from=[Ns $from] to=[Ns $to]"
                }
            }
            incr column
        }
        incr row
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Setup or hold of D against the rising clock edge, in rows over the
# clock transition and columns over the D transition. A first rising edge
# at 0.2 ns stores the old value, and the edge under test is at 2.4 ns.
# For setup, D moves to the new value tc before that edge; for hold, D
# starts at the new value, takes the old one at 0.7 ns while the master is
# shut, and moves back tc after the edge. Each point is a push-out point:
# the value written is the data time at which clock to Q has grown by
# 10 % over its value with data long settled (setup: D moves at 0.7 ns;
# hold: D never moves back within the run). A run in which Q does not
# switch at the edge to within 10 % of the rail that a correct capture
# gives (setup: the new value, hold: the old one) counts as failing,
# because that is what the failing end of every search looks like. A
# reference in which Q does not switch stops the run with an error.
proc uctile::char::constraint_deck {setup kind edge data_transitions ck_transitions bracket} {
    variable constraint_points
    variable bisection_steps
    variable search_load_pf
    variable settled_ns
    set clock [clock_pin $setup]
    grid_check "D transition" $data_transitions $constraint_points
    grid_check "$clock transition" $ck_transitions $constraint_points
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        error "char: a constraint is setup or hold of a rise or fall, not $kind $edge"
    }
    lassign $bracket fail passing
    if {$kind eq "hold" && 0.7 + [lindex $data_transitions end] / 0.6 >= 2.4 + min($fail, $passing)} {
        error "char: a hold bracket from $fail ns would run the edges of D into each other"
    }
    set settled [dict get $settled_ns $kind]
    if {max($fail, $passing) >= $settled} {
        error "char: a $kind bracket up to [expr {max($fail, $passing)}] ns reaches the settled reference at $settled ns"
    }
    set vdd [dict get $setup vdd]
    set new [expr {$edge eq "rise" ? $vdd : 0}]
    set old [expr {$vdd - $new}]
    if {$kind eq "setup"} {
        set start $old
        set data [list "2.4n-tc" $new]
        set stored $new
    } else {
        set start $new
        set data [list 0.7n $old "2.4n+tc" $new]
        set stored $old
    }
    set clocks [list 0.2n $vdd 1.2n 0 2.4n $vdd]
    set lines [Top $setup "$kind of D [expr {$edge eq "rise" ? "rising" : "falling"}] on [dict get $setup cell]" \
        [list tck [Ns [lindex $ck_transitions 0]] td [Ns [lindex $data_transitions 0]] \
            tc 0 cl ${search_load_pf}p] \
        [list {*}[Clocks $setup $clocks [ramp tck]] "Vd d 0 [pwl $start $data [ramp td]]"]]
    set row 0
    foreach ck_transition $ck_transitions {
        set column 0
        foreach data_transition $data_transitions {
            set name ${kind}_${edge}_${row}_$column
            lappend lines "alterparam td = [Ns $data_transition]" "alterparam tck = [Ns $ck_transition]"
            lappend lines {*}[pushout_reference $setup $name $stored [expr {$settled * 1e-9}]]
            lappend lines {*}[bisection $name tc \
                [expr {$fail * 1e-9}] [expr {$passing * 1e-9}] $bisection_steps \
                [pushout_probe $setup $stored]]
            incr column
        }
        incr row
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Control lines that run the capture and measure clock to Q from the 50 %
# point of the clock edge at 2.4 ns to Q's 50 % point, but only once Q has
# switched at that edge: within 10 % of the other rail at 2.2 ns, before
# the slowest ramp starts, and within 10 % of the stored rail at 3.3 ns. A
# measure of an edge that never came would be an error, and Q that took D
# while the master should be shut must not pass.
proc uctile::char::Capture {setup stored found {first {}}} {
    set vdd [dict get $setup vdd]
    set lead [lindex [clock_nets [dict get $setup order]] 0]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    if {$stored > 0} {
        set direction rise
        set switched "(qbefore lt $low) * (qend gt $high)"
    } else {
        set direction fall
        set switched "(qbefore gt $high) * (qend lt $low)"
    }
    list "tran 1p 3.4n 0 5p" "meas tran qbefore find v(q) at=2.2n" "meas tran qend find v(q) at=3.3n" \
        {*}$first "let switched = $switched" "if switched eq 1" \
        "meas tran ckq trig v($lead) val=$half rise=1 td=2.0n targ v(q) val=$half $direction=1 td=2.0n" \
        {*}$found
}

# Control lines of the reference run at the settled data time: clock to Q
# there, times 1.1, is kept in the shell variable limit for the search
proc uctile::char::pushout_reference {setup name stored settled} {
    set found [list "let limit = 1.1 * ckq" "set limit = \"\$&limit\"" \
        "echo \"reference_$name = \$&ckq\"" "else" \
        "echo \"Error: Q does not switch in the reference run of $name\"" "end"]
    list "* reference of $name" "alterparam tc = $settled" "reset" {*}[Capture $setup $stored $found]
}

# Probe lines of a push-out search: pass is 1 when Q switches to the
# stored rail at the edge and clock to Q is within the limit of the
# reference. Each run makes a new plot, so pass is set after the run.
proc uctile::char::pushout_probe {setup stored} {
    set found [list "if ckq le \$limit" "let pass = 1" "end" "end"]
    Capture $setup $stored $found [list "let pass = 0"]
}

# Least width of a clock pulse, high or low, over the clock transition,
# measured between the 50 % crossings, passing a 1 or a 0. A high pulse at
# 2.4 ns must pass the value from the master, which took it in the low
# phase before, to Q; a low pulse at 1.5 ns must let the master take the
# value that D set while the clock was high, and its rising edge pass it
# to Q. Q must lie within 10 % of the value's rail 0.9 ns after the
# capturing edge: the rising edge at the start of a high pulse and at the
# end of a low one. A pulse narrower than its ramp is drawn as a triangle
# through the same crossings, so it no longer reaches the rail. CKN of a
# two-phase cell is the complement of CKP through a controlled source.
proc uctile::char::pulse_deck {setup level ck_transitions bracket {value 1}} {
    variable constraint_points
    variable bisection_steps
    variable search_load_pf
    set pin [clock_pin $setup]
    grid_check "$pin transition" $ck_transitions $constraint_points
    if {$value ni {0 1}} {
        error "char: a pulse passes a 0 or a 1, not '$value'"
    }
    set vdd [dict get $setup vdd]
    set new [expr {$value * $vdd}]
    if {$level eq "high"} {
        set data [list 1.5n $new]
        set start 2.4
        set before [list 0.2n $vdd 1.2n 0]
        set top $vdd
    } elseif {$level eq "low"} {
        set data [list 0.7n $new]
        set start 1.5
        set before [list 0.2n $vdd]
        set top 0
    } else {
        error "char: a pulse is high or low, not '$level'"
    }
    set base [expr {$vdd - $top}]
    set ramp "(tck/0.6)"
    set peak "{$base+($top-$base)*min(1,(tw+$ramp)/(2*$ramp))}"
    set clock [pwl 0 $before $ramp]
    set clock [string range $clock 0 end-1]
    append clock " {${start}n-$ramp/2} $base" \
        " {${start}n+min($ramp,tw)/2} $peak" \
        " {${start}n+max(tw-$ramp/2,tw/2+0.1p)} $peak" \
        " {${start}n+tw+$ramp/2} $base)"
    lassign $bracket fail passing
    set ended [expr {$value ? "qend gt [expr {0.9 * $vdd}]" : "qend lt [expr {0.1 * $vdd}]"}]
    if {$level eq "high"} {
        set read "${start}e-9 + 0.9e-9"
        set stop 3.4
    } else {
        set read "${start}e-9 + \$value + 0.9e-9"
        set stop [expr {max(3.4, $start + max($fail, $passing) + 1.0)}]
    }
    set probe [list "tran 1p [Ns $stop] 0 5p" "let tread = $read" "meas tran qend find v(q) at=\$&tread" \
        "let pass = $ended"]
    set lines [Top $setup "$level pulse width of $pin on [dict get $setup cell], passing a $value" \
        [list tck [Ns [lindex $ck_transitions 0]] tw 1n cl ${search_load_pf}p] \
        [list {*}[Clock_lines $setup $clock "Eckn ckn 0 vdd ckp 1"] \
            "Vd d 0 [pwl [expr {$vdd - $new}] $data [Ns 0.0333]]"]]
    set prefix [expr {$value ? "pulse_$level" : "pulse_${level}_d0"}]
    set row 0
    foreach ck_transition $ck_transitions {
        lappend lines "alterparam tck = [Ns $ck_transition]"
        lappend lines {*}[bisection ${prefix}_$row tw \
            [expr {$fail * 1e-9}] [expr {$passing * 1e-9}] $bisection_steps $probe]
        incr row
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Charge that D draws on each edge, and the energy that VDD gives over
# it, with the clock high (master shut) and low (master open): CK rises at
# 0.2 ns, D rises and falls, CK falls, and D rises and falls again, each
# edge a D window and a half nanosecond after the one before. Each window
# runs for d_window_ns from just before its D edge, so no clock edge falls
# inside it, and is probed for settling at its start and end. The charges
# are taken at the first transition, and the energies at each of the
# others.
proc uctile::char::input_deck {setup transition energy_transitions} {
    variable constraint_points
    grid_check "D transition" $energy_transitions $constraint_points
    variable d_window_ns
    set vdd [dict get $setup vdd]
    set times [input_times]
    set stop [dict get $times stop]
    set data {}
    foreach {name time} [input_windows] {
        lappend data [Ns $time] [expr {[string match d_rise* $name] ? $vdd : 0}]
    }
    set lines [Top $setup "input charge and energy of [dict get $setup cell]" \
        [list tck [Ns 0.03] td [Ns $transition] cl 0.004p] \
        [list {*}[Clocks $setup [list 0.2n $vdd [Ns [dict get $times ck_fall]] 0] [ramp tck]] \
            "Vd d 0 [pwl 0 $data [ramp td]]"]]
    set row {}
    foreach point [list $transition {*}$energy_transitions] {
        set ramp [expr {$point / 0.6}]
        lappend lines "alterparam td = [Ns $point]" "reset" "tran 1p [Ns $stop] 0 5p"
        foreach {name time} [input_windows] {
            set from [expr {$time - $ramp / 2 - 0.01}]
            set to [expr {$from + $d_window_ns}]
            if {$row eq {}} {
                lappend lines "meas tran $name integ i(vd) from=[Ns $from] to=[Ns $to]"
                continue
            }
            lappend lines "meas tran supply_${name}_$row integ i(vvdd) from=[Ns $from] to=[Ns $to]" \
                {*}[settle_probes $setup ${name}_$row start $from] \
                {*}[settle_probes $setup ${name}_$row end $to]
        }
        set row [expr {$row eq {} ? 0 : $row + 1}]
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Times of the input deck (ns): the falling clock edge and the end of the
# run. The clock rises at 0.2 ns, and each edge after it comes a D window
# and a half nanosecond after the one before.
proc uctile::char::input_times {} {
    variable d_window_ns
    set step [expr {$d_window_ns + 0.5}]
    dict create ck_fall [expr {0.2 + 3 * $step}] stop [expr {0.2 + 6 * $step}]
}

# D edges of the input deck, by name and time (ns)
proc uctile::char::input_windows {} {
    variable d_window_ns
    set step [expr {$d_window_ns + 0.5}]
    set windows {}
    foreach {name index} {d_rise_high 1 d_fall_high 2 d_rise_low 4 d_fall_low 5} {
        lappend windows $name [expr {0.2 + $index * $step}]
    }
    return $windows
}

# States of D, CK and Q at the start and at the end of each D window. The
# clock's first edge stores a zero, which Q holds throughout.
proc uctile::char::input_states {} {
    return {
        d_rise_high {{D 0 CK 1 Q 0} {D 1 CK 1 Q 0}}
        d_fall_high {{D 1 CK 1 Q 0} {D 0 CK 1 Q 0}}
        d_rise_low  {{D 0 CK 0 Q 0} {D 1 CK 0 Q 0}}
        d_fall_low  {{D 1 CK 0 Q 0} {D 0 CK 0 Q 0}}
    }
}

# Leakage in each state of D, the clock and Q from an operating point.
# The latches are set by nodesets: with the clock low the master follows
# D, with it high the master holds Q, and the slave holds the complement
# of Q. MB, the complement of the master, is set as well, because with
# the clock high a compressed master holds a zero in the loop of MB and
# its gated clock, which M does not drive. Q is printed so that a state
# that did not take fails when it is read.
proc uctile::char::leakage_states {} {
    set states {}
    foreach d {0 1} {
        foreach ck {0 1} {
            foreach q {0 1} {
                lappend states [dict create D $d CK $ck Q $q]
            }
        }
    }
    return $states
}

proc uctile::char::state_name {state} {
    dict with state {}
    return "d${D}_ck${CK}_q$Q"
}

proc uctile::char::leakage_deck {setup} {
    set vdd [dict get $setup vdd]
    set lines [Top $setup "leakage of [dict get $setup cell]" \
        [list dv 0 ckv 0 mv 0 bv 0 sv 0 cl 0.004p] \
        [list {*}[Clock_lines $setup "{ckv}" "Vckn ckn 0 {$vdd-ckv}"] "Vd d 0 {dv}"]]
    set lines [linsert $lines [lsearch $lines .control] ".nodeset v(xdut.m)={mv} v(xdut.mb)={bv} v(xdut.s)={sv}"]
    foreach state [leakage_states] {
        dict with state {}
        set master [expr {$CK ? $Q : $D}]
        set name [state_name $state]
        lappend lines "alterparam dv = [expr {$D * $vdd}]" "alterparam ckv = [expr {$CK * $vdd}]" \
            "alterparam mv = [expr {$master * $vdd}]" "alterparam bv = [expr {(1 - $master) * $vdd}]" \
            "alterparam sv = [expr {(1 - $Q) * $vdd}]" \
            "reset" "op" \
            "let leak_$name = i(vvdd)" "let q_$name = v(q)" \
            "echo \"leak_$name = \$&leak_$name\"" "echo \"q_$name = \$&q_$name\""
    }
    lappend lines ".endc" ".end"
    join $lines \n
}
