# Power report tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]

set cases [file join $root tests cases power]
set netlist [file join $cases register4.v]
set fixture [file join $cases net_transition.lib]
set corners {typ typ_1p20V_25C slow slow_1p08V_125C fast fast_1p32V_m40C}
set scratch [makeDirectory power_scratch]

# Operating point of every run (ns, pF, transitions per clock period)
set period_ns 10.0
set clock_duty 0.5
set clock_transition_ns 0.05
set d_transition_ns 0.1
set load_pf 0.005
set d_activity 0.5
set q_activity 0.2

# Commands of one run: the register, its constraints, the given
# activities and both reports
proc commands {library activities} {
    global netlist period_ns clock_duty clock_transition_ns d_transition_ns load_pf
    set high [expr {$period_ns * $clock_duty}]
    list \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        "link_design register4" \
        "create_clock -name clock -period $period_ns -waveform {0 $high} \[get_ports CK\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition $clock_transition_ns \[get_ports CK\]" \
        "set_input_transition $d_transition_ns \[get_ports D*\]" \
        "set_load $load_pf \[get_ports Q*\]" \
        {*}$activities \
        "report_power -digits 6" \
        "report_power -instances \[get_cells *\] -digits 6"
}

proc data_activity {activity} {
    return "set_power_activity -input_ports \[get_ports D*\] -activity $activity -duty 0.5"
}

# Return the first line that names a warning, an error or a critical
# message, or nothing
proc flagged {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {Warning|Error|Critical} $line]} {
            return $line
        }
    }
}

# Run sta on the given commands and return what it printed
proc sta_run {name lines {tool sta}} {
    global scratch
    if {[auto_execok $tool] eq ""} {
        error "power: $tool is not on PATH"
    }
    set script [file join $scratch $name.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    # Quote the first flagged line when the tool fails
    if {[catch {exec $tool -no_init -no_splash -exit $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {set how "exited with status [lindex $code 2]"}
            CHILDKILLED {set how "was killed by [lindex $code 2]"}
            default {set how "did not run: $output"}
        }
        set line [flagged $output]
        if {$line ne ""} {
            append how ", first flagged line '$line'"
        }
        error "power: $name: $tool $how"
    }
    return $output
}

# Read the design and instance reports of report_power. Every line must
# be one that report_power writes, a line that names a warning, an error
# or a critical message is refused, and the Total line must be there
# with a positive finite total.
proc power_read {text} {
    set groups [dict create]
    set instances [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "power: line $number"
        if {[regexp {Warning|Error|Critical} $line]} {
            error "$where: $line"
        }

        # Skip headings and rules
        if {[string trim $line] eq ""
            || [regexp {^-+$} $line]
            || [regexp {^(Group)?\s+Internal\s+Switching\s+Leakage\s+Total$} $line]
            || [regexp {^\s+Power\s+Power\s+Power\s+Power \(Watts\)$} $line]} {
            continue
        }

        # Read the shares of the total
        if {[regexp {^\s+(\S+)%\s+(\S+)%\s+(\S+)%$} $line -> internal switching leakage]} {
            foreach part {internal switching leakage} {
                uctile::number $where "$part share" [set $part]
            }
            continue
        }

        # Read group rows and the Total row
        set pattern {^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$}
        if {[regexp $pattern $line -> group internal switching leakage total share]} {
            if {[dict exists $groups $group]} {
                error "$where: a second $group row"
            }
            set kind [expr {$group eq "Total" ? "positive" : "nonnegative"}]
            dict set groups $group [list \
                [uctile::number $where "$group internal" $internal] \
                [uctile::number $where "$group switching" $switching nonnegative] \
                [uctile::number $where "$group leakage" $leakage nonnegative] \
                [uctile::number $where "$group total" $total $kind]]
            uctile::number $where "$group share" $share nonnegative
            continue
        }

        # Read instance rows
        if {[regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([A-Za-z_][A-Za-z0-9_/\[\]]*)$} $line -> internal switching leakage total name]} {
            if {[dict exists $instances $name]} {
                error "$where: a second row of $name"
            }
            dict set instances $name [list \
                [uctile::number $where "$name internal" $internal] \
                [uctile::number $where "$name switching" $switching nonnegative] \
                [uctile::number $where "$name leakage" $leakage nonnegative] \
                [uctile::number $where "$name total" $total]]
            continue
        }
        error "$where is not part of a power report: '$line'"
    }
    if {![dict exists $groups Total]} {
        error "power: the report has no Total line"
    }
    lassign [dict get $groups Total] internal switching leakage total
    dict create internal $internal switching $switching leakage $leakage total $total \
        groups $groups instances $instances
}

# Strip the comments of a Liberty text
proc liberty_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text {} text
    return $text
}

# Groups of one type at the top of a Liberty body, as pairs of name and body
proc liberty_groups {body type} {
    set found {}
    set depth 0
    foreach brace [regexp -all -indices -inline {[{}]} $body] {
        set at [lindex $brace 0]
        if {[string index $body $at] eq "\{"} {
            if {$depth == 0} {
                set open $at
            }
            incr depth
            continue
        }
        incr depth -1
        if {$depth < 0} {
            error "power: a Liberty group closes that was never opened"
        }
        if {$depth == 0
            && [regexp {(\w+)\s*\(([^()]*)\)\s*$} [string range $body 0 $open-1] -> kind name]
            && $kind eq $type} {
            lappend found [string trim $name " \""] [string range $body $open+1 $at-1]
        }
    }
    if {$depth != 0} {
        error "power: a Liberty group is not closed"
    }
    return $found
}

# Text of a Liberty body outside its groups
proc liberty_top {body} {
    set top ""
    set from 0
    set depth 0
    foreach brace [regexp -all -indices -inline {[{}]} $body] {
        set at [lindex $brace 0]
        if {[string index $body $at] eq "\{"} {
            if {$depth == 0} {
                append top [string range $body $from $at-1]
            }
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                set from [expr {$at + 1}]
            }
        }
    }
    append top [string range $body $from end]
}

# The one group of a type and name in a body
proc liberty_group {body type name where} {
    set found [lmap {group text} [liberty_groups $body $type] {
        if {$group ne $name} continue
        set text
    }]
    if {[llength $found] != 1} {
        error "power: $where has [llength $found] $type groups named $name, expected 1"
    }
    lindex $found 0
}

# Value of a table at a point of its one index, by linear interpolation
# between the two points around it
proc table_at {index values at where} {
    if {[llength $index] < 2 || [llength $index] != [llength $values]} {
        error "power: $where has [llength $index] index points and [llength $values] values"
    }
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {$high <= $low} {
            error "power: $where index is not strictly increasing: $index"
        }
    }
    if {$at < [lindex $index 0] || $at > [lindex $index end]} {
        error "power: $where runs from [lindex $index 0] to [lindex $index end] ns, which leaves out $at ns"
    }
    for {set point 0} {$point < [llength $index] - 1} {incr point} {
        set low [lindex $index $point]
        set high [lindex $index $point+1]
        if {$at <= $high} {
            set fraction [expr {($at - $low) / ($high - $low)}]
            set first [lindex $values $point]
            return [expr {$first + $fraction * ([lindex $values $point+1] - $first)}]
        }
    }
}

# Fraction of the clock period in which a when condition holds: CK is
# high for the duty of the clock and low for the rest
proc when_weight {when duty where} {
    set high ""
    set low ""
    set previous ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|\S} $when] {
        switch -- $token {
            CK {set kind operand; set high_text 1; set low_text 0}
            ! - ( {set kind opening; set high_text $token; set low_text $token}
            ) {set kind closing; set high_text $token; set low_text $token}
            & - * {set kind binary; set high_text &&; set low_text &&}
            | - + {set kind binary; set high_text ||; set low_text ||}
            default {
                error "power: $where when \"$when\" has '$token', and only CK, !, &, *, |, + and parentheses are weighed"
            }
        }

        # Read two operands side by side as a conjunction
        if {$kind in {operand opening} && $previous in {operand closing}} {
            append high " && "
            append low " && "
        }
        append high " $high_text"
        append low " $low_text"
        set previous $kind
    }
    if {[catch {expr "$duty * ($high) + (1 - $duty) * ($low)"} weight]} {
        error "power: $where when \"$when\" cannot be read"
    }
    return $weight
}

# Energy of one D transition of uctile_dff from its internal_power groups:
# each group's mean of rise_power and fall_power at the D transition,
# weighted by the fraction of the period its when condition holds (pJ).
# Return the energy and, for each group, its when, weight and mean.
proc d_energy {library transition duty} {
    set text [liberty_text $library]
    set libraries [liberty_groups $text library]
    if {[llength $libraries] != 2} {
        error "power: $library holds [expr {[llength $libraries] / 2}] libraries, expected 1"
    }
    set body [lindex $libraries 1]

    # Check that energies are in pJ
    set top [liberty_top $body]
    if {![regexp {\mcapacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;} $top]
        || ![regexp {\mvoltage_unit\s*:\s*"1V"\s*;} $top]} {
        error "power: $library does not give capacitive_load_unit (1, pf) and voltage_unit 1V, so its energies are not in pJ"
    }

    set cell [liberty_group $body cell uctile_dff $library]
    set pin [liberty_group $cell pin D "$library cell uctile_dff"]
    set groups [liberty_groups $pin internal_power]
    if {$groups eq ""} {
        error "power: $library cell uctile_dff pin D has no internal_power group"
    }
    set energy 0.0
    set states {}
    set number 0
    foreach {- power} $groups {
        set where "$library cell uctile_dff pin D internal_power [incr number]"

        # Weigh the when condition
        set weight 1.0
        set when {}
        if {[regexp {\mwhen\s*:\s*"([^"]*)"\s*;} [liberty_top $power] -> when]} {
            set weight [when_weight $when $duty $where]
        }

        # Average the two tables at the D transition
        set sum 0.0
        foreach table {rise_power fall_power} {
            set tables [liberty_groups $power $table]
            if {[llength $tables] != 2} {
                error "power: $where has [expr {[llength $tables] / 2}] $table tables, expected 1"
            }
            lassign $tables template values_body
            set place "$where $table"
            set variables [liberty_top [liberty_group $body power_lut_template $template $library]]
            if {![regexp {\mvariable_1\s*:\s*input_transition_time\s*;} $variables]
                || [regexp {\mvariable_2\M} $variables]} {
                error "power: $place template $template does not run over input_transition_time alone"
            }
            if {![regexp {\mindex_1\s*\(\s*"([^"]*)"\s*\)\s*;} $values_body -> index_text]
                || ![regexp {\mvalues\s*\(\s*"([^"]*)"\s*\)\s*;} $values_body -> values_text]} {
                error "power: $place is not a table of one index_1 and one row of values"
            }
            set index [lmap value [split $index_text ,] {
                uctile::number power "$place index_1" [string trim $value] positive
            }]
            set values [lmap value [split $values_text ,] {
                uctile::number power "$place values" [string trim $value]
            }]
            set sum [expr {$sum + [table_at $index $values $transition $place]}]
        }
        set mean [expr {$sum / 2}]
        set energy [expr {$energy + $weight * $mean}]
        lappend states [list $when $weight $mean]
    }
    dict create energy $energy states $states
}

# Write a library derived from the fixture by regular expressions, each
# of which must match
proc fixture_derived {name args} {
    global fixture scratch
    set text [liberty_text $fixture]
    foreach {pattern replacement} $args {
        if {[regsub -all $pattern $text $replacement text] == 0} {
            error "power: '$pattern' is not in the fixture"
        }
    }
    set path [file join $scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Derive a library from the fixture with its power templates over an
# axis, and with further changes
proc fixture_axis {name axis args} {
    fixture_derived $name \
        {(power_lut_template \(\w+\) \{\s*variable_1 : )input_net_transition} "\\1$axis" {*}$args
}

# Compare the growth of the internal power with the hand calculation,
# within 2 %, and return the difference as a list of one problem, or nothing
proc growth {grown expected} {
    if {$expected <= 0} {
        return [list "the tables give $expected W, which is not a growth"]
    }
    if {abs($grown - $expected) > 0.02 * $expected} {
        return [list [format "internal power grew by %.6e W, expected %.6e W (ratio %.3f)" \
            $grown $expected [expr {$grown / $expected}]]]
    }
}

if {[catch {exec sta -version} version]} {
    set version "not found"
}
puts "power.test: sta $version"

# Refuse a built Liberty or LEF that does not hold the single-phase slice,
# whose pins are D, CK and Q
proc built_slice {path} {
    if {![file readable $path]} {
        error "power: $path is missing, so the register cannot be linked"
    }
    if {[file extension $path] eq ".lef"} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set pins [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} $text]
        set pins [lsort [lmap {- pin} $pins {set pin}]]
        set wanted {CK D Q VDD VSS}
    } else {
        set libraries [liberty_groups [liberty_text $path] library]
        set cell [liberty_group [lindex $libraries 1] cell uctile_dff $path]
        set pins [lsort [lmap {pin -} [liberty_groups $cell pin] {set pin}]]
        set wanted {CK D Q}
    }
    if {$pins ne $wanted} {
        error "power: $path gives uctile_dff the pins [join $pins {, }], not [join $wanted {, }] of the single-phase slice"
    }
    return $path
}

test power-1.built_two_phase {a built Liberty of the two-phase slice is refused} -body {
    built_slice [fixture_derived two_phase {pin \(CK\)} {pin (CKP)}]
} -returnCodes error -match glob -result {power: *two_phase.lib gives uctile_dff the pins CKP, D, Q, not CK, D, Q of the single-phase slice}

test power-1.built_missing {a missing built Liberty is refused} -body {
    built_slice [file join $scratch missing.lib]
} -returnCodes error -match glob -result {power: *missing.lib is missing, so the register cannot be linked}

puts "power.test: the register on each corner library"
foreach {corner name} $corners {
    test power-1.$corner "OpenSTA reports the register's power on $name without a warning" -body {
        set library [built_slice [file join $root build lib uctile_$name.lib]]
        set report [power_read [sta_run $corner [commands $library [list [data_activity $d_activity]]]]]
        puts [format "power.test: %s total %.6e W, internal %.6e W, switching %.6e W, leakage %.6e W" \
            $name [dict get $report total] [dict get $report internal] \
            [dict get $report switching] [dict get $report leakage]]

        # Check every instance and the sum of their totals
        set problems {}
        set instances [dict get $report instances]
        if {[lsort [dict keys $instances]] ne {bit0 bit1 bit2 bit3}} {
            lappend problems "instances [lsort [dict keys $instances]]"
        }
        set sum 0.0
        dict for {instance powers} $instances {
            set total [lindex $powers 3]
            if {$total <= 0} {
                lappend problems "$instance total $total"
            }
            set sum [expr {$sum + $total}]
        }
        if {abs($sum - [dict get $report total]) > 1e-4 * [dict get $report total]} {
            lappend problems "instance totals add up to $sum W, the design total is [dict get $report total] W"
        }
        return $problems
    } -result {}
}

# Run OpenROAD's power report of the register on a library. OpenROAD
# links only against a technology, so the kit's technology LEF and the
# slices' abstracts are read first. Its banner and the LEF reads come
# before a marker, and only the report after it is read, but every line
# of the run is scanned for a warning.
set technology [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
proc openroad_power {name library} {
    global root technology d_activity
    set lines [list [list read_lef $technology] \
        [list read_lef [built_slice [file join $root build lef uctile_dff.lef]]]]
    lappend lines "puts power-report-start" {*}[commands $library [list [data_activity $d_activity]]]
    set output [sta_run $name $lines openroad]
    set line [flagged $output]
    if {$line ne ""} {
        error "power: OpenROAD printed '$line'"
    }
    set start [string first "\npower-report-start\n" $output]
    if {$start < 0} {
        error "power: OpenROAD printed no report marker"
    }
    power_read [string range $output [expr {$start + 20}] end]
}

puts "power.test: the register on each corner library in OpenROAD"
foreach {corner name} $corners {
    test power-1.openroad_$corner "OpenROAD reports the register's power on $name without a warning" -body {
        set report [openroad_power openroad_$corner [built_slice [file join $root build lib uctile_$name.lib]]]
        puts [format "power.test: OpenROAD %s total %.6e W, internal %.6e W" \
            $name [dict get $report total] [dict get $report internal]]
        expr {[dict get $report total] > 0}
    } -result 1
}

test power-1.openroad_net_transition {OpenROAD on power templates over input_net_transition is refused} -body {
    openroad_power openroad_net_transition $fixture
} -returnCodes error -match glob -result {power: openroad_net_transition: openroad exited with status 1, first flagged line *STA-0226*unsupported table axes*}

puts "power.test: internal power of pin D against its tables"
test power-2.1 "the internal power grows by four bits of D's energy at $d_activity transitions a period" -body {
    set library [built_slice [file join $root build lib uctile_typ_1p20V_25C.lib]]
    set hand [d_energy $library $d_transition_ns $clock_duty]

    # Hold Q's activity, which OpenSTA would otherwise take from D, so that
    # only the D pins change between the runs
    set held "set_power_activity -pins \[get_pins bit*/Q\] -activity $q_activity -duty 0.5"
    set idle [power_read [sta_run d_idle [commands $library [list $held [data_activity 0]]]]]
    set busy [power_read [sta_run d_busy [commands $library [list $held [data_activity $d_activity]]]]]

    set density [expr {$d_activity / ($period_ns * 1e-9)}]
    set expected [expr {4 * [dict get $hand energy] * 1e-12 * $density}]
    set grown [expr {[dict get $busy internal] - [dict get $idle internal]}]
    foreach state [dict get $hand states] {
        lassign $state when weight mean
        puts [format "power.test: D when \"%s\" weight %.3f, mean energy %.6g pJ at %s ns" \
            $when $weight $mean $d_transition_ns]
    }
    puts [format "power.test: D at %.3g transitions a second grew the internal power by %.6e W, the tables give %.6e W" \
        $density $grown $expected]

    set problems [growth $grown $expected]
    set switching [dict get $idle switching]
    if {abs([dict get $busy switching] - $switching) > 1e-5 * $switching} {
        lappend problems "switching power moved from $switching W to [dict get $busy switching] W, so more than D changed"
    }
    return $problems
} -result {}

puts "power.test: the report reader on made-up reports"
set sample [join {
    {Group                    Internal    Switching      Leakage        Total}
    {                            Power        Power        Power        Power (Watts)}
    {------------------------------------------------------------------------}
    {Sequential           5.382032e-07 2.880000e-07 4.074009e-10 8.266106e-07  12.5%}
    {Combinational        0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%}
    {Clock                2.618973e-06 3.185211e-06 1.679850e-10 5.804352e-06  87.5%}
    {Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%}
    {Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%}
    {------------------------------------------------------------------------}
    {Total                3.157176e-06 3.473211e-06 5.753859e-10 6.630963e-06 100.0%}
    {                            47.6%        52.4%         0.0%}
    {     Internal    Switching      Leakage        Total}
    {        Power        Power        Power        Power (Watts)}
    {----------------------------------------------------}
    { 2.618973e-06 3.185211e-06 1.679850e-10 5.804352e-06 bit1}
    { 1.345508e-07 7.200001e-08 1.018502e-10 2.066526e-07 bit0}
} \n]
set total_line {Total                3.157176e-06 3.473211e-06 5.753859e-10 6.630963e-06 100.0%}

# Replace the Total line of the sample
proc sample_total {line} {
    string map [list $::total_line $line] $::sample
}

test power-3.1 {a whole report is read} -body {
    set report [power_read $sample]
    list [dict get $report total] [dict get $report internal] [lsort [dict keys [dict get $report instances]]]
} -result {6.630963e-6 3.157176e-6 {bit0 bit1}}

test power-3.2 {the least positive total is read} -body {
    dict get [power_read [sample_total {Total 0 0 0 1e-30 100.0%}]] total
} -result 1e-30

foreach {name text message} [list \
    no_total [sample_total {}] "power: the report has no Total line" \
    empty {} "power: the report has no Total line" \
    cut [join [lrange [split $sample \n] 0 5] \n] "power: the report has no Total line" \
    warning "Warning 310: run.tcl line 9, activity cannot be set on clock ports.\n$sample" \
        "power: line 1: Warning 310: run.tcl line 9, activity cannot be set on clock ports." \
    late_warning "$sample\nWarning 1297: cells.lib line 48, axis type no_axis not supported." \
        "power: line 17: Warning 1297: cells.lib line 48, axis type no_axis not supported." \
    error "$sample\nError: run.tcl, 4 invalid command name \"report_pwr\"" \
        "power: line 17: Error: run.tcl, 4 invalid command name \"report_pwr\"" \
    critical "Critical 226: InternalPower.cc line 166, unsupported table axes\n$sample" \
        "power: line 1: Critical 226: InternalPower.cc line 166, unsupported table axes" \
    zero_total [sample_total {Total 0 0 0 0.000000e+00 100.0%}] \
        "power: line 10: Total total must be greater than 0, got 0.000000e+00" \
    negative_total [sample_total {Total 0 0 0 -1e-6 100.0%}] \
        "power: line 10: Total total must be greater than 0, got -1e-6" \
    nan_total [sample_total {Total 0 0 0 -nan -nan%}] \
        "power: line 10: Total total must be a finite decimal number, got \"-nan\"" \
    inf_total [sample_total {Total 0 0 0 inf 100.0%}] \
        "power: line 10: Total total must be a finite decimal number, got \"inf\"" \
    overflow_total [sample_total {Total 0 0 0 1e999 100.0%}] \
        "power: line 10: Total total must be a finite decimal number, got \"1e999\", which overflows to Inf" \
    negative_leakage [sample_total {Total 0 0 -1e-12 1e-6 100.0%}] \
        "power: line 10: Total leakage must not be negative, got -1e-12" \
    second_total "$sample\n$total_line" "power: line 17: a second Total row" \
    garbled [sample_total {Total 3.157176e-06 3.473211e-06 garbled}] \
        "power: line 10 is not part of a power report: 'Total 3.157176e-06 3.473211e-06 garbled'" \
    word_instance "$sample\n 1e-7 2e-8 x 1.2e-7 bit2" \
        "power: line 17: bit2 leakage must be a finite decimal number, got \"x\"" \
] {
    test power-3.$name "refused: $name" -body {
        power_read $text
    } -returnCodes error -result $message
}

puts "power.test: OpenSTA on the fixture library"
test power-4.1 {power templates over input_net_transition make OpenSTA stop with a message} -body {
    power_read [sta_run net_transition [commands $fixture [list [data_activity $d_activity]]]]
} -returnCodes error -match glob -result {power: net_transition: sta exited with status 1, first flagged line 'Critical 226: * unsupported table axes'}

test power-4.2 {the fixture over input_transition_time is read without a message} -body {
    set library [fixture_axis transition_time input_transition_time]
    set report [power_read [sta_run transition_time [commands $library [list [data_activity $d_activity]]]]]
    expr {[dict get $report total] > 0}
} -result 1

test power-4.3 {a warning of OpenSTA in a run that ends well is refused} -body {
    set library [fixture_axis transition_time input_transition_time]
    set activity "set_power_activity -input_ports \[get_ports CK\] -activity $d_activity"
    power_read [sta_run clock_activity [commands $library [list $activity]]]
} -returnCodes error -match glob -result {power: line *: Warning 310: * activity cannot be set on clock ports.}

test power-4.4 {an unknown axis is refused, whether OpenSTA ends or crashes} -body {
    set library [fixture_axis unknown_axis no_such_axis]
    power_read [sta_run unknown_axis [commands $library [list [data_activity $d_activity]]]]
} -returnCodes error -match glob -result {*Warning 1297: * axis type no_such_axis not supported.*}

puts "power.test: the hand calculation of pin D"
set clean [fixture_axis clean input_transition_time]
foreach {name transition expected} {
    between 0.1 0.00518966
    first 0.01 0.0055
    last 0.3 0.0045
} {
    test power-5.$name "D's mean energy at $transition ns from the fixture" -body {
        format %.6g [dict get [d_energy $clean $transition 0.5] energy]
    } -result $expected
}

foreach {name transition} {below 0.0099 above 0.3001} {
    test power-5.$name "refused: a D transition of $transition ns" -body {
        d_energy $clean $transition 0.5
    } -returnCodes error -match glob \
        -result "power: * pin D internal_power 1 rise_power runs from 0.01 to 0.3 ns, which leaves out $transition ns"
}

test power-5.when {a when condition weighs the energy of D} -body {
    set library [fixture_axis when_master input_transition_time {(pin \(D\) \{[^{}]*internal_power \(\) \{)} {\1 when : "!CK";}]
    set energy [d_energy $library 0.1 0.3]
    list [format %.6g [dict get $energy energy]] [lindex [dict get $energy states] 0 0]
} -result {0.00363276 !CK}

set weighed {and only CK, !, &, \*, |, + and parentheses are weighed}
foreach {name pattern replacement message} [list \
    net_transition {} {} \
        "power: * pin D internal_power 1 rise_power template power_template_2 does not run over input_transition_time alone" \
    no_power {(pin \(D\) \{[^{}]*)internal_power \(\) \{[^{}]*\{[^{}]*\}[^{}]*\{[^{}]*\}[^{}]*\}} {\1} \
        "power: * cell uctile_dff pin D has no internal_power group" \
    units {capacitive_load_unit \(1, pf\)} {capacitive_load_unit (1, ff)} \
        "power: * does not give capacitive_load_unit (1, pf) and voltage_unit 1V, so its energies are not in pJ" \
    data_when {(pin \(D\) \{[^{}]*internal_power \(\) \{)} {\1 when : "D \& CK";} \
        "power: * pin D internal_power 1 when \"D & CK\" has 'D', $weighed" \
    two_rows {values \("0.005, 0.004"\)} {values ("0.005, 0.004", "0.005, 0.004")} \
        "power: * pin D internal_power 1 rise_power is not a table of one index_1 and one row of values" \
    word {values \("0.005, 0.004"\)} {values ("0.005, abc")} \
        "power: * pin D internal_power 1 rise_power values must be a finite decimal number, got \"abc\"" \
    falling {index_1 \("0.01, 0.3"\);(\s*values \("0.005)} {index_1 ("0.3, 0.01");\1} \
        "power: * pin D internal_power 1 rise_power index is not strictly increasing: 0.3 0.01" \
    one_point {index_1 \("0.01, 0.3"\);(\s*values \()"0.005, 0.004"} {index_1 ("0.01");\1"0.005"} \
        "power: * pin D internal_power 1 rise_power has 1 index points and 1 values" \
] {
    test power-5.$name "refused: $name" -body {
        set library $fixture
        if {$pattern ne ""} {
            set library [fixture_axis $name input_transition_time $pattern $replacement]
        }
        d_energy $library 0.1 0.5
    } -returnCodes error -match glob -result $message
}

puts "power.test: growth against the hand calculation"
foreach {name grown expected result} {
    low_inside 0.981e-6 1e-6 {}
    low_outside 0.979e-6 1e-6 {{internal power grew by 9.790000e-07 W, expected 1.000000e-06 W (ratio 0.979)}}
    high_inside 1.019e-6 1e-6 {}
    high_outside 1.021e-6 1e-6 {{internal power grew by 1.021000e-06 W, expected 1.000000e-06 W (ratio 1.021)}}
    half 0.5e-6 1e-6 {{internal power grew by 5.000000e-07 W, expected 1.000000e-06 W (ratio 0.500)}}
    double 1e-6 0.5e-6 {{internal power grew by 1.000000e-06 W, expected 5.000000e-07 W (ratio 2.000)}}
    none 0 1e-6 {{internal power grew by 0.000000e+00 W, expected 1.000000e-06 W (ratio 0.000)}}
    no_energy 1e-6 0.0 {{the tables give 0.0 W, which is not a growth}}
} {
    test power-7.$name "growth of $grown W against $expected W" -body {
        growth $grown $expected
    } -result $result
}

puts "power.test: weights of when conditions"
foreach {name when duty expected} {
    master {!CK} 0.5 0.500
    slave {CK} 0.5 0.500
    high {CK} 0.3 0.300
    low {!CK} 0.3 0.700
    side_by_side {CK !CK} 0.5 0.000
    either {CK | !CK} 0.3 1.000
    star_plus {CK * CK + !CK} 0.3 1.000
    parentheses {!(CK)} 0.3 0.700
} {
    test power-6.$name "the weight of when \"$when\" at a duty of $duty" -body {
        format %.3f [when_weight $when $duty test]
    } -result $expected
}

foreach {name when message} [list \
    data {D & CK} "power: test when \"D & CK\" has 'D', $weighed" \
    two_phase {!CKP & CKN} "power: test when \"!CKP & CKN\" has 'CKP', $weighed" \
    postfix {CK'} "power: test when \"CK'\" has ''', $weighed" \
    dangling {CK &} {power: test when "CK &" cannot be read} \
    empty {} {power: test when "" cannot be read} \
] {
    test power-6.$name "refused: when \"$when\"" -body {
        when_weight $when 0.5 test
    } -returnCodes error -match glob -result $message
}

removeDirectory power_scratch
cleanupTests
