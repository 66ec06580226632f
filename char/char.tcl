# Characteriser of the slices

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root benches race.tcl]
source [file join $root char decks.tcl]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]

namespace eval uctile::char {
    variable root $::root
    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    # Cells by kind, and each kind's ports
    variable cells {
        uctile_dff             flop
        uctile_ckdrv_finger_x1 driver
        uctile_ckdrv_finger_x2 driver
        uctile_ckdrv_tiled_x1  driver
        uctile_ckdrv_tiled_x2  driver
    }
    variable ports {flop {D CKP CKN Q VDD VSS} driver {CK CKP CKN VDD VSS}}

    # Index grids of the clock drivers (ns and pF): CK from a PDK buffer,
    # and up to twice the spine of an 8-bit macro on each phase
    variable driver_ck_ns {0.01 0.03 0.1 0.2 0.3}
    variable driver_load_pf {0.002 0.006 0.012 0.024 0.048}

    # Search brackets of each corner (ns): failing end, then passing end.
    # Each spans the corner's figures at every grid point with room to
    # spare, and six halvings leave steps of a sixty-fourth of it.
    variable brackets {
        typ_1p20V_25C   {setup {0 0.64} hold {-0.64 0} pulse {0 0.64}}
        slow_1p08V_125C {setup {0 1.28} hold {-1.0 0} pulse {0 0.96}}
        fast_1p32V_m40C {setup {0 0.48} hold {-0.48 0} pulse {0 0.48}}
    }

    # D edge of the input capacitance (ns), and the CKP transition at
    # which clock charges are reported
    variable input_transition_ns 0.05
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

# Largest spine edge of the race bench (ns), at which the CKP index must end
proc uctile::char::spine_ns {} {
    variable ck_transition_ns
    set spine [expr {[tcl::mathfunc::max {*}$uctile::race::spine_edges_ps] / 1000.0}]
    if {abs([lindex $ck_transition_ns end] - $spine) > 1e-9} {
        error "char: the CKP index ends at [lindex $ck_transition_ns end] ns, not at the race bench's largest spine edge of $spine ns"
    }
    return $spine
}

# Decks of one cell at one corner, each a job for the ngspice runner
proc uctile::char::jobs {setup corner kind} {
    variable driver_ck_ns
    variable driver_load_pf
    if {$kind eq "driver"} {
        set folder [dict get $setup folder]
        return [list [list $folder delay [driver_deck $setup $driver_ck_ns $driver_load_pf]] \
            [list $folder leakage [driver_leakage_deck $setup]]]
    }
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
            [pulse_deck $setup $level $constraint_ck_ns [dict get $bracket pulse]]]
    }
    lappend jobs [list $folder input [input_deck $setup $input_transition_ns $d_transition_ns]] \
        [list $folder leakage [leakage_deck $setup]]
    return $jobs
}

# Energy drawn from VDD over a window (pJ), less the leakage current that
# flows at its end: the integral and the current come as ngspice printed
# them, negative while VDD supplies
proc uctile::char::window_energy {integral leakage duration vdd} {
    expr {-($integral - $leakage * $duration) * $vdd * 1e12}
}

# Internal power groups of D from the input deck: the energy drawn from
# VDD over each D edge, less leakage, with the master open (CKP low) and
# shut (CKP high), over the D transition
proc uctile::char::input_power {output transitions vdd} {
    set groups {}
    foreach {state when} {low "!CKP" high "CKP"} {
        set tables [dict create]
        foreach edge {rise fall} {
            set values {}
            for {set row 0} {$row < [llength $transitions]} {incr row} {
                set names [list supply_d_${edge}_${state}_$row leak_d_${edge}_${state}_$row]
                set measured [uctile::ngspice::measures $output $names]
                lappend values [window_energy [lindex $measured 1] [lindex $measured 3] 1e-9 $vdd]
            }
            dict set tables ${edge}_power [dict create variables input_transition_time \
                index [list $transitions] values $values]
        }
        lappend groups [dict create when $when tables $tables]
    }
    return $groups
}

# Charge of each CKP edge kind and pin at one point of the delay deck,
# as delivered by the source (fC)
proc uctile::char::edge_charges {output point} {
    set charges [dict create]
    foreach {kind start end} [edge_windows] {
        foreach pin {ckp ckn} {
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

# Tables and figures of the flip-flop at one corner, as a cell of the
# Liberty writer
proc uctile::char::flop_cell {cell outputs vdd} {
    variable ck_transition_ns
    variable load_pf
    variable d_transition_ns
    variable constraint_ck_ns
    variable report_transition
    set rows [llength $ck_transition_ns]
    set columns [llength $load_pf]
    set delay [dict get $outputs delay]
    set spine_ns [spine_ns]

    # Delay and transition
    set delay_index [list $ck_transition_ns $load_pf]
    set delay_variables {input_net_transition total_output_net_capacitance}
    set tables [dict create]
    foreach group {cell_rise rise_transition cell_fall fall_transition} {
        dict set tables $group [dict create variables $delay_variables index $delay_index \
            values [read_table $delay $group $rows $columns 1e9]]
    }

    # Energy of the capture edges, less the load's C V^2, and of the
    # quiet CKP edges
    set windows [edge_windows]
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
                set names [list supply_${kind}_$point leak_${kind}_$point]
                set values [uctile::ngspice::measures $delay $names]
                dict set energy $kind [window_energy [dict get $values supply_${kind}_$point] \
                    [dict get $values leak_${kind}_$point] [expr {($end - $start) * 1e-9}] $vdd]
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

    # Clock pin charges at the reported transition
    set charges [edge_charges $delay ${report_transition}_0]
    set ckp_capacitance [clock_capacitance [dict get $charges ckp] $vdd]
    set ckn_capacitance [clock_capacitance [dict get $charges ckn] $vdd]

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
        lappend constraints [dict create related_pin CKP timing_type ${kind}_rising tables $groups]
    }
    set pulse [dict create]
    foreach {group level} {rise_constraint high fall_constraint low} {
        dict set pulse $group [dict create variables related_pin_transition index [list $constraint_ck_ns] \
            values [lindex [read_table [dict get $outputs pulse_$level] pulse_$level $size {} 1e9] 0]]
    }

    # Input charge of D
    set names {d_rise_high d_fall_high d_rise_low d_fall_low}
    set input [uctile::ngspice::measures [dict get $outputs input] $names]
    set d_charge [lmap name $names {expr {abs([dict get $input $name])}}]
    set d_rise [expr {([lindex $d_charge 0] + [lindex $d_charge 2]) / 2 / $vdd * 1e12}]
    set d_fall [expr {([lindex $d_charge 1] + [lindex $d_charge 3]) / 2 / $vdd * 1e12}]

    # Energy of D's edges with the master open and shut
    set d_power [input_power [dict get $outputs input] $d_transition_ns $vdd]

    # Leakage of each state
    set leakage {}
    foreach state [leakage_states] {
        set name [state_name $state]
        set values [uctile::ngspice::measures [dict get $outputs leakage] [list leak_$name q_$name]]
        set q [dict get $values q_$name]
        set expected [expr {[dict get $state Q] * $vdd}]
        if {abs($q - $expected) > 0.1 * $vdd} {
            error "char: the operating point of state $name has Q at $q V"
        }
        dict with state {}
        set when [join [list [expr {$D ? "D" : "!D"}] [expr {$CKP ? "CKP" : "!CKP"}] \
            [expr {$Q ? "Q" : "!Q"}]] " & "]
        lappend leakage [dict create when $when value [expr {-[dict get $values leak_$name] * $vdd * 1e12}]]
    }

    set pins [list \
        [dict create name D direction input capacitance [expr {($d_rise + $d_fall) / 2}] \
            rise_capacitance $d_rise fall_capacitance $d_fall \
            max_transition [lindex $d_transition_ns end] timing $constraints internal_power $d_power] \
        [dict create name CKP direction input clock true capacitance $ckp_capacitance \
            max_transition $spine_ns \
            timing [list [dict create related_pin CKP timing_type min_pulse_width tables $pulse]] \
            internal_power [list [dict create tables $clock_power]]] \
        [dict create name CKN direction input capacitance $ckn_capacitance max_transition $spine_ns] \
        [dict create name Q direction output capacitance 0 max_capacitance [lindex $load_pf end] \
            function IQ \
            timing [list [dict create related_pin CKP timing_type rising_edge timing_sense non_unate tables $tables]] \
            internal_power [list [dict create related_pin CKP tables $q_power]]]]
    set result [dict create name $cell area [area $cell] \
        ff {names {IQ IQN} clocked_on CKP next_state D} leakage $leakage pins $pins]
    return [list $result $charges $ckp_capacitance]
}

# Tables and figures of a clock driver at one corner. The energy of the
# driver is written as the internal power of CK, at the smallest load:
# each edge moves both phases, so it cannot be split between them.
proc uctile::char::driver_cell {cell outputs vdd} {
    variable driver_ck_ns
    variable driver_load_pf
    set rows [llength $driver_ck_ns]
    set columns [llength $driver_load_pf]
    set delay [dict get $outputs delay]
    set index [list $driver_ck_ns $driver_load_pf]
    set variables {input_net_transition total_output_net_capacitance}
    set arcs [dict create]
    foreach phase {ckp ckn} {
        set tables [dict create]
        foreach {group name} {cell_rise cell_rise rise_transition rise_transition cell_fall cell_fall fall_transition fall_transition} {
            set prefix ${phase}_$name
            dict set tables $group [dict create variables $variables index $index \
                values [read_table $delay $prefix $rows $columns 1e9]]
        }
        dict set arcs $phase $tables
    }

    # Energy of each CK edge beyond the phase it charges, and CK's charge
    set rise_power {}
    set fall_power {}
    set load [lindex $driver_load_pf 0]
    for {set row 0} {$row < $rows} {incr row} {
        set transition [lindex $driver_ck_ns $row]
        set ramp [expr {$transition / 0.6}]
        set starts [list rise [expr {1.0 - $ramp / 2 - 0.01}] fall [expr {3.0 - $ramp / 2 - 0.01}]]
        set ends [list rise [expr {3.0 - $ramp / 2 - 0.01}] fall 5.0]
        foreach edge {rise fall} {
            set names [list supply_${edge}_${row}_0 leak_${edge}_${row}_0]
            set values [uctile::ngspice::measures $delay $names]
            set energy [window_energy [dict get $values supply_${edge}_${row}_0] [dict get $values leak_${edge}_${row}_0] \
                [expr {([dict get $ends $edge] - [dict get $starts $edge]) * 1e-9}] $vdd]
            lappend ${edge}_power [expr {$energy - $load * $vdd * $vdd}]
        }
    }
    set charges [uctile::ngspice::measures $delay {ck_rise_1_0 ck_fall_1_0}]
    set ck_capacitance [expr {(abs([dict get $charges ck_rise_1_0]) + abs([dict get $charges ck_fall_1_0])) / 2 / $vdd * 1e12}]
    set ck_index [list $driver_ck_ns]
    set power [dict create \
        rise_power [dict create variables input_transition_time index $ck_index values $rise_power] \
        fall_power [dict create variables input_transition_time index $ck_index values $fall_power]]

    # Leakage with CK low and high
    set leakage {}
    set values [uctile::ngspice::measures [dict get $outputs leakage] {leak_ck0 ckp_ck0 leak_ck1 ckp_ck1}]
    foreach level {0 1} when {!CK CK} {
        if {abs([dict get $values ckp_ck$level] - $level * $vdd) > 0.1 * $vdd} {
            error "char: CKP of $cell does not follow CK at $level"
        }
        lappend leakage [dict create when $when value [expr {-[dict get $values leak_ck$level] * $vdd * 1e12}]]
    }

    set largest [lindex $driver_load_pf end]
    set pins [list \
        [dict create name CK direction input clock true capacitance $ck_capacitance \
            max_transition [lindex $driver_ck_ns end] internal_power [list [dict create tables $power]]] \
        [dict create name CKP direction output capacitance 0 max_capacitance $largest function CK \
            timing [list [dict create related_pin CK timing_type combinational timing_sense positive_unate \
                tables [dict get $arcs ckp]]]] \
        [dict create name CKN direction output capacitance 0 max_capacitance $largest function !CK \
            timing [list [dict create related_pin CK timing_type combinational timing_sense negative_unate \
                tables [dict get $arcs ckn]]]]]
    dict create name $cell area [area $cell] leakage $leakage pins $pins
}

# Print the clock charges of each edge kind beside the capacitance written
proc uctile::char::report_charges {cell corner charges written vdd} {
    variable ck_transition_ns
    variable report_transition
    set transition [lindex $ck_transition_ns $report_transition]
    foreach pin {ckp ckn} {
        set line "char: $cell $corner [string toupper $pin] charge (fC) at $transition ns:"
        dict for {kind value} [dict get $charges $pin] {
            append line [format " %s %.3f" $kind $value]
        }
        puts $line
    }
    set ckp [dict get $charges ckp]
    puts [format "char: %s %s CKP charge over VDD (fF): Q rising %.3f, Q falling %.3f, Q quiet %.3f; written %.3f" \
        $cell $corner [expr {[dict get $ckp q_rise] / $vdd}] [expr {[dict get $ckp q_fall] / $vdd}] \
        [expr {[dict get $ckp quiet_rise_d1] / $vdd}] [expr {$written * 1e3}]]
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

    # Check the kit and the CKP index
    kit_check $chosen
    spine_ns

    # Read every netlist and abstract
    set netlists [dict create]
    set orders [dict create]
    dict for {cell kind} $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {[catch {open $netlist r} channel]} {
            error "char: no extracted netlist of $cell (run make test or signoff extract): $channel"
        }
        set text [read $channel]
        close $channel
        dict set netlists $cell $netlist
        dict set orders $cell [uctile::ngspice::ports $text $cell [dict get $ports $kind]]
        area $cell
    }

    # Make every deck
    set jobs {}
    set headers [dict create]
    dict for {cell kind} $cells {
        foreach corner $chosen {
            set folder [file join $root build char $corner $cell]
            set header [file join $folder header.spice]
            dict set headers $folder [list $header [uctile::ngspice::header $corner]]
            set setup [dict create header $header netlist [dict get $netlists $cell] cell $cell \
                order [dict get $orders $cell] vdd [dict get [uctile::ngspice::corner $corner] vdd] folder $folder]
            foreach job [jobs $setup $corner $kind] {
                lassign $job folder name deck
                lappend jobs [list [file join $folder $name] $corner.$cell.$name $deck]
            }
        }
    }
    if {$count eq {}} {
        set count [uctile::race::worker_count]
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
        dict for {cell kind} $cells {
            set own [dict create]
            dict for {name output} $outputs {
                if {[string match $corner.$cell.* $name]} {
                    dict set own [string range $name [string length $corner.$cell.] end] $output
                }
            }
            if {$kind eq "driver"} {
                lappend library [driver_cell $cell $own $vdd]
                continue
            }
            lassign [flop_cell $cell $own $vdd] result charges written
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
