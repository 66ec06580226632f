# Characteriser of the slices

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root char decks.tcl]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]

namespace eval uctile::char {
    variable root $::root
    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    # Cells and their ports
    variable cells {uctile_dff}
    variable ports {D CK Q VDD VSS}

    # Search brackets of each corner (ns): failing end, then passing end.
    # Each spans the corner's figures at every grid point with room to
    # spare, and six halvings leave steps of a sixty-fourth of it. Hold of
    # D rising is a little positive at the fastest D edge, so the hold
    # brackets pass above zero.
    variable brackets {
        typ_1p20V_25C   {setup {0 0.64} hold {-0.48 0.16} pulse {0 0.64}}
        slow_1p08V_125C {setup {0 1.28} hold {-0.72 0.24} pulse {0 0.96}}
        fast_1p32V_m40C {setup {0 0.48} hold {-0.36 0.12} pulse {0 0.48}}
    }

    # D edge of the input capacitance (ns), and the CK transition at
    # which clock charges are reported
    variable input_transition_ns 0.05

    # Slowest CK edge (ns) that the Liberty allows. With D rising 20 ps
    # after a slower rising edge, the gated clock G falls too late to shut
    # the master, and a captured 0 is lost: on the schematic that happens
    # beyond about 110 ps at typ and 80 ps at slow (benches/clock_edge.tcl).
    variable ck_max_transition_ns 0.06
    variable report_transition 2
}

# Slice size from the abstract just written (um2)
proc uctile::char::area {cell} {
    variable root
    set path [file join $root build lef $cell.lef]
    if {[catch {open $path r} channel]} {
        error "char: cannot read the abstract of $cell: $channel"
    }
    set text [read $channel]
    close $channel
    lassign [uctile::specify::lef_size $text $cell] width height
    expr {$width * $height}
}

# Number of ngspice runs at a time: the processors that nproc counts
proc uctile::char::worker_count {} {
    if {[catch {exec nproc} processors]
            || [catch {uctile::number char "nproc's count" $processors count} processors]} {
        puts "char: nproc gave no count, so the decks run one at a time"
        set processors 1
    }
    return $processors
}

# Decks of one cell at one corner, each a job for the ngspice runner
proc uctile::char::jobs {setup corner} {
    variable brackets
    variable ck_transition_ns
    variable load_pf
    variable d_transition_ns
    variable constraint_ck_ns
    variable input_transition_ns
    set folder [dict get $setup folder]
    set bracket [dict get $brackets $corner]
    set jobs [list [list $folder delay [delay_deck $setup $ck_transition_ns $load_pf]]]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            lappend jobs [list $folder ${kind}_$edge [constraint_deck $setup $kind $edge \
                $d_transition_ns $constraint_ck_ns [dict get $bracket $kind]]]
        }
    }
    foreach level {high low} {
        lappend jobs [list $folder pulse_$level \
            [pulse_deck $setup $level $constraint_ck_ns [dict get $bracket pulse]]] \
            [list $folder pulse_${level}_d0 \
            [pulse_deck $setup $level $constraint_ck_ns [dict get $bracket pulse] 0]]
    }
    lappend jobs [list $folder input [input_deck $setup $input_transition_ns $d_transition_ns]] \
        [list $folder leakage [leakage_deck $setup]]
    return $jobs
}

# Energy drawn from VDD over a window (pJ), less the leakage current of
# the state in which the window ends: the integral and the current come
# as ngspice printed them, negative while VDD supplies
proc uctile::char::window_energy {integral leakage duration vdd} {
    expr {-($integral - $leakage * $duration) * $vdd * 1e12}
}

# Leakage current of each state at its operating point, by state name, as
# ngspice printed it. A run in which ngspice dropped a nodeset, or a state
# whose Q did not take, fails.
proc uctile::char::leakage_currents {output cell vdd} {
    nodeset_check $output $cell
    set currents [dict create]
    foreach state [leakage_states] {
        set name [state_name $state]
        set values [uctile::ngspice::measures $output [list leak_$name q_$name]]
        set q [dict get $values q_$name]
        set expected [expr {[dict get $state Q] * $vdd}]
        if {abs($q - $expected) > 0.1 * $vdd} {
            error "char: the operating point of state $name has Q at $q V"
        }
        dict set currents $name [dict get $values leak_$name]
    }
    return $currents
}

# Energy of a window (pJ) from the supply integral that the deck printed
# as supply_NAME, less the leakage of the state in which the window ends,
# once the window is found settled at its start and at its end. There,
# over the last settle_span_ns, Q must move by at most
# settled_output_volts and every inner net by at most settled_inner_volts,
# and the VDD current beyond the leakage of the state, times VDD and the
# window's duration (s), must come to at most settled_fraction of the
# window's energy plus settled_floor_pj. States are those at the start and
# at the end; nets are the nets probed, Q as q.
proc uctile::char::window {output name duration vdd nets states currents} {
    variable settled_output_volts
    variable settled_inner_volts
    variable settled_fraction
    variable settled_floor_pj
    variable settle_span_ns
    set leakages {}
    foreach state $states {
        set key [state_name $state]
        if {![dict exists $currents $key]} {
            error "char: no leakage of state $key"
        }
        lappend leakages [dict get $currents $key]
    }
    set integral [dict get [uctile::ngspice::measures $output supply_$name] supply_$name]
    set energy [window_energy $integral [lindex $leakages 1] $duration $vdd]
    set allowed [expr {$settled_fraction * abs($energy) + $settled_floor_pj}]
    foreach where {start end} state $states leakage $leakages {
        set names [list tail_${where}_$name]
        foreach net $nets {
            set tag [measure_net $net]_${where}_$name
            lappend names ${tag}_at ${tag}_early
        }
        set values [uctile::ngspice::measures $output $names]
        set left [expr {abs([dict get $values tail_${where}_$name] - $leakage) * $vdd * $duration * 1e12}]
        if {$left > $allowed} {
            error [format "char: %s is not settled at its %s: the VDD current beyond the leakage of state %s comes to %.4g fJ over the window, more than %.4g fJ" \
                $name $where [state_name $state] [expr {$left * 1e3}] [expr {$allowed * 1e3}]]
        }
        foreach net $nets {
            set tag [measure_net $net]_${where}_$name
            set moved [expr {[dict get $values ${tag}_at] - [dict get $values ${tag}_early]}]
            set limit [expr {[string tolower $net] eq "q" ? $settled_output_volts : $settled_inner_volts}]
            if {abs($moved) > $limit} {
                error [format "char: %s is not settled at its %s: %s moves %.4g V in the last %g ns, more than %g V" \
                    $name $where $net $moved $settle_span_ns $limit]
            }
        }
    }
    return $energy
}

# Internal power groups of D from the input deck: the energy drawn from
# VDD over each D edge, less leakage, with the master open (CK low) and
# shut (CK high), over the D transition
proc uctile::char::input_power {output transitions vdd nets currents} {
    variable d_window_ns
    set states [input_states]
    set groups {}
    foreach {state when} {low "!CK" high "CK"} {
        set tables [dict create]
        foreach edge {rise fall} {
            set values {}
            for {set row 0} {$row < [llength $transitions]} {incr row} {
                set kind d_${edge}_$state
                lappend values [window $output ${kind}_$row [expr {$d_window_ns * 1e-9}] $vdd $nets \
                    [dict get $states $kind] $currents]
            }
            dict set tables ${edge}_power [dict create variables input_transition_time \
                index [list $transitions] values $values]
        }
        lappend groups [dict create when $when tables $tables]
    }
    return $groups
}

# Charge of each clock edge kind and clock net at one point of the delay
# deck, as delivered by the source (fC)
proc uctile::char::edge_charges {output point nets} {
    set charges [dict create]
    foreach {kind start end} [edge_windows] {
        foreach pin $nets {
            set name ${pin}_${kind}_$point
            set value [dict get [uctile::ngspice::measures $output $name] $name]
            dict set charges $pin $kind [expr {-$value * 1e15}]
        }
    }
    return $charges
}

# Capacitance of a clock pin (pF) from its charges (fC): the mean swing
# charge of the edges that leave Q quiet
proc uctile::char::clock_capacitance {charges vdd} {
    set sum 0.0
    foreach kind {quiet_rise_d1 quiet_rise_d0 quiet_fall_d1 quiet_fall_d0} {
        if {![dict exists $charges $kind]} {
            error "char: no charge of the $kind edge"
        }
        set sum [expr {$sum + abs([dict get $charges $kind])}]
    }
    expr {$sum / 4 / $vdd * 1e-3}
}

# Refuse a leakage run in which ngspice dropped a nodeset. It only warns
# of a node that the netlist does not hold, and a state might then settle
# right by chance.
proc uctile::char::nodeset_check {output cell} {
    if {[regexp -line {Nodeset on non-existent node - (\S+?),} $output -> node]} {
        error "char: the netlist of $cell has no node $node for the leakage nodesets"
    }
}

# Tables and figures of the flip-flop at one corner, as a cell of the
# Liberty writer
proc uctile::char::flop_cell {cell outputs vdd nets} {
    variable ck_transition_ns
    variable load_pf
    variable d_transition_ns
    variable constraint_ck_ns
    variable report_transition
    set rows [llength $ck_transition_ns]
    set columns [llength $load_pf]
    set delay [dict get $outputs delay]

    # Delay and transition
    set delay_index [list $ck_transition_ns $load_pf]
    set delay_variables {input_net_transition total_output_net_capacitance}
    set tables [dict create]
    foreach group {cell_rise rise_transition cell_fall fall_transition} {
        dict set tables $group [dict create variables $delay_variables index $delay_index \
            values [read_table $delay $group $rows $columns 1e9]]
    }

    # Leakage of each state, which the energies take away
    set currents [leakage_currents [dict get $outputs leakage] $cell $vdd]

    # Energy of the capture edges, less the load's C V^2, and of the
    # quiet CK edges, each over a window that starts and ends settled
    set windows [edge_windows]
    set states [edge_states]
    set power [dict create rise_power {} fall_power {}]
    set clock_rise {}
    set clock_fall {}
    for {set row 0} {$row < $rows} {incr row} {
        set rise_row {}
        set fall_row {}
        for {set column 0} {$column < $columns} {incr column} {
            set point ${row}_$column
            set energy [dict create]
            foreach {kind start end} $windows {
                dict set energy $kind [window $delay ${kind}_$point [expr {($end - $start) * 1e-9}] $vdd \
                    $nets [dict get $states $kind] $currents]
            }
            set load [lindex $load_pf $column]
            lappend rise_row [expr {[dict get $energy q_rise] - $load * $vdd * $vdd}]
            lappend fall_row [dict get $energy q_fall]
            if {$column == 0} {
                lappend clock_rise [expr {([dict get $energy quiet_rise_d0] + [dict get $energy quiet_rise_d1]) / 2}]
                lappend clock_fall [expr {([dict get $energy quiet_fall_d0] + [dict get $energy quiet_fall_d1]) / 2}]
            }
        }
        dict lappend power rise_power $rise_row
        dict lappend power fall_power $fall_row
    }
    set power_variables {input_transition_time total_output_net_capacitance}
    set q_power [dict create]
    foreach group {rise_power fall_power} {
        dict set q_power $group [dict create variables $power_variables index $delay_index \
            values [dict get $power $group]]
    }
    set clock_index [list $ck_transition_ns]
    set clock_power [dict create \
        rise_power [dict create variables input_transition_time index $clock_index values $clock_rise] \
        fall_power [dict create variables input_transition_time index $clock_index values $clock_fall]]

    # Clock pin charge at the reported transition
    set charges [edge_charges $delay ${report_transition}_0 ck]
    set ck_capacitance [clock_capacitance [dict get $charges ck] $vdd]

    # Setup, hold and pulse width
    set constraint_index [list $constraint_ck_ns $d_transition_ns]
    set constraint_variables {related_pin_transition constrained_pin_transition}
    set size [llength $constraint_ck_ns]
    set data_size [llength $d_transition_ns]
    set constraints {}
    foreach kind {setup hold} {
        set groups [dict create]
        foreach edge {rise fall} {
            dict set groups ${edge}_constraint [dict create variables $constraint_variables \
                index $constraint_index \
                values [read_table [dict get $outputs ${kind}_$edge] ${kind}_$edge $size $data_size 1e9]]
        }
        lappend constraints [dict create related_pin CK timing_type ${kind}_rising tables $groups]
    }
    # Each pulse width is the wider of the widths that pass a 1 and a 0
    set pulse [dict create]
    foreach {group level} {rise_constraint high fall_constraint low} {
        set one [lindex [read_table [dict get $outputs pulse_$level] pulse_$level $size {} 1e9] 0]
        set zero [lindex [read_table [dict get $outputs pulse_${level}_d0] pulse_${level}_d0 $size {} 1e9] 0]
        dict set pulse $group [dict create variables related_pin_transition index [list $constraint_ck_ns] \
            values [lmap a $one b $zero {expr {max($a, $b)}}]]
    }

    # Input charge of D
    set names {d_rise_high d_fall_high d_rise_low d_fall_low}
    set input [uctile::ngspice::measures [dict get $outputs input] $names]
    set d_charge [lmap name $names {expr {abs([dict get $input $name])}}]
    set d_rise [expr {([lindex $d_charge 0] + [lindex $d_charge 2]) / 2 / $vdd * 1e12}]
    set d_fall [expr {([lindex $d_charge 1] + [lindex $d_charge 3]) / 2 / $vdd * 1e12}]

    # Energy of D's edges with the master open and shut
    set d_power [input_power [dict get $outputs input] $d_transition_ns $vdd $nets $currents]

    # Leakage of each state
    set leakage {}
    foreach state [leakage_states] {
        set name [state_name $state]
        dict with state {}
        set when [join [list [expr {$D ? "D" : "!D"}] [expr {$CK ? "CK" : "!CK"}] \
            [expr {$Q ? "Q" : "!Q"}]] " & "]
        lappend leakage [dict create when $when value [expr {-[dict get $currents $name] * $vdd * 1e12}]]
    }

    # Limit CK to the edge that the clock-edge bench holds the slice to
    variable ck_max_transition_ns
    if {$ck_max_transition_ns > [lindex $ck_transition_ns end]} {
        error "char: the CK max_transition of $ck_max_transition_ns ns lies beyond the last CK point"
    }
    set ck_limit $ck_max_transition_ns

    set pins [list \
        [dict create name D direction input capacitance [expr {($d_rise + $d_fall) / 2}] \
            rise_capacitance $d_rise fall_capacitance $d_fall \
            max_transition [lindex $d_transition_ns end] timing $constraints internal_power $d_power] \
        [dict create name CK direction input clock true capacitance $ck_capacitance \
            max_transition $ck_limit \
            timing [list [dict create related_pin CK timing_type min_pulse_width tables $pulse]] \
            internal_power [list [dict create tables $clock_power]]] \
        [dict create name Q direction output capacitance 0 max_capacitance [lindex $load_pf end] \
            function IQ \
            timing [list [dict create related_pin CK timing_type rising_edge timing_sense non_unate tables $tables]] \
            internal_power [list [dict create related_pin CK tables $q_power]]]]
    set result [dict create name $cell area [area $cell] \
        ff {names {IQ IQN} clocked_on CK next_state D} leakage $leakage pins $pins]
    return [list $result $charges $ck_capacitance]
}

# Print the clock charges of each edge kind beside the capacitance written
proc uctile::char::report_charges {cell corner charges written vdd} {
    variable ck_transition_ns
    variable report_transition
    set transition [lindex $ck_transition_ns $report_transition]
    set ck [dict get $charges ck]
    set line "char: $cell $corner CK charge (fC) at $transition ns:"
    dict for {kind value} $ck {
        append line [format " %s %.3f" $kind $value]
    }
    puts $line
    puts [format "char: %s %s CK charge over VDD (fF): Q rising %.3f, Q falling %.3f, Q quiet %.3f; written %.3f" \
        $cell $corner [expr {[dict get $ck q_rise] / $vdd}] [expr {[dict get $ck q_fall] / $vdd}] \
        [expr {[dict get $ck quiet_rise_d1] / $vdd}] [expr {$written * 1e3}]]
}

# Read the options: the corners to run, all by default, and the number of
# ngspice runs at a time
proc uctile::char::options {argv} {
    variable corners
    set usage "usage: tclsh char/char.tcl ?--corner NAME ...? ?--jobs N?"
    set chosen {}
    set count {}
    set index 0
    while {$index < [llength $argv]} {
        set option [lindex $argv $index]
        if {$option ni {--corner --jobs}} {
            error $usage
        }
        if {$index + 1 >= [llength $argv]} {
            error "char: $option needs a value\n$usage"
        }
        set value [lindex $argv [incr index]]
        incr index
        if {$option eq "--corner"} {
            if {$value ni $corners} {
                error "char: unknown corner '$value', expected one of [join $corners {, }]"
            }
            if {$value in $chosen} {
                error "char: corner $value is given twice"
            }
            lappend chosen $value
        } else {
            if {$count ne {}} {
                error "char: --jobs is given twice"
            }
            set count [uctile::number char --jobs $value count]
        }
    }
    if {![llength $chosen]} {
        set chosen $corners
    }
    dict create corners $chosen jobs $count
}

# Check that ngspice and the kit files of each corner can be read
proc uctile::char::kit_check {chosen} {
    if {[auto_execok ngspice] eq ""} {
        error "char: ngspice is not on PATH"
    }
    set paths [list $uctile::ngspice::kit_init]
    foreach corner $chosen {
        foreach {-> path} [regexp -all -inline -line {^\.lib\s+(\S+)} [uctile::ngspice::header $corner]] {
            if {$path ni $paths} {
                lappend paths $path
            }
        }
    }
    foreach path $paths {
        if {[catch {open $path r} channel]} {
            error "char: cannot read the kit file $path: $channel"
        }
        close $channel
    }
}

# Characterise every cell at each corner and write build/lib. Every
# option, netlist, abstract and deck is checked before a run folder is
# deleted, so a refused run leaves build/char as it was.
proc uctile::char::main {argv} {
    variable root
    variable cells
    variable ports
    set options [options $argv]
    set chosen [dict get $options corners]
    set count [dict get $options jobs]

    # Check the kit
    kit_check $chosen

    # Read every netlist and abstract
    set netlists [dict create]
    set orders [dict create]
    set inner [dict create]
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {[catch {open $netlist r} channel]} {
            error "char: no extracted netlist of $cell (run make test or signoff extract): $channel"
        }
        set text [read $channel]
        close $channel
        dict set netlists $cell $netlist
        dict set orders $cell [uctile::ngspice::ports $text $cell $ports]
        area $cell
        dict set inner $cell [inner_nets $netlist]
    }

    # Make every deck
    set jobs {}
    set headers [dict create]
    foreach cell $cells {
        foreach corner $chosen {
            set folder [file join $root build char $corner $cell]
            set header [file join $folder header.spice]
            dict set headers $folder [list $header [uctile::ngspice::header $corner]]
            set setup [dict create header $header netlist [dict get $netlists $cell] cell $cell \
                order [dict get $orders $cell] vdd [dict get [uctile::ngspice::corner $corner] vdd] folder $folder \
                nets [dict get $inner $cell]]
            foreach job [jobs $setup $corner] {
                lassign $job folder name deck
                lappend jobs [list [file join $folder $name] $corner.$cell.$name $deck]
            }
        }
    }
    if {$count eq {}} {
        set count [worker_count]
    }

    # Replace the run folders, each with its header
    dict for {folder header} $headers {
        lassign $header path text
        file delete -force $folder
        file mkdir $folder
        set channel [open $path w]
        puts $channel $text
        close $channel
    }

    # Run them
    puts "char: [llength $jobs] decks on $count workers"
    set start [clock milliseconds]
    set outputs [uctile::ngspice::run_all $jobs $count]
    puts "char: simulated in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

    # Make one library a corner, and write them once all are made
    set texts [dict create]
    foreach corner $chosen {
        set settings [uctile::ngspice::corner $corner]
        set vdd [dict get $settings vdd]
        set library {}
        foreach cell $cells {
            set own [dict create]
            dict for {name output} $outputs {
                if {[string match $corner.$cell.* $name]} {
                    dict set own [string range $name [string length $corner.$cell.] end] $output
                }
            }
            lassign [flop_cell $cell $own $vdd [dict get $inner $cell]] result charges written
            report_charges $cell $corner $charges $written $vdd
            lappend library $result
        }
        dict set texts $corner [uctile::liberty::library uctile_$corner [dict create voltage $vdd \
            temperature [dict get $settings temp] generator "Generated by char/char.tcl, the uctile characteriser, from ngspice runs on the netlists that signoff extract writes" \
            command "tclsh char/char.tcl"] $library]
    }
    file mkdir [file join $root build lib]
    dict for {corner text} $texts {
        set path [file join $root build lib uctile_$corner.lib]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "char: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uctile::char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
