# Liberty writer

source [file join [file dirname [file dirname [file normalize [info script]]]] magic number.tcl]

namespace eval uctile::liberty {
    namespace export library

    variable variables {
        input_net_transition total_output_net_capacitance
        related_pin_transition constrained_pin_transition
        input_transition_time
    }

    # Table groups and the kind of template each uses
    variable kinds {
        cell_rise delay cell_fall delay rise_transition delay fall_transition delay
        rise_constraint constraint fall_constraint constraint
        rise_power power fall_power power
    }

    # A template name carries its variables only when they are not the
    # leading ones of its kind's usual pair
    variable usual {
        delay {input_net_transition total_output_net_capacitance}
        constraint {related_pin_transition constrained_pin_transition}
        power {input_transition_time total_output_net_capacitance}
    }
    variable tags {
        input_net_transition input total_output_net_capacitance load
        related_pin_transition related constrained_pin_transition constrained
        input_transition_time transition
    }

    variable timing_types {
        combinational rising_edge falling_edge
        setup_rising setup_falling hold_rising hold_falling
        recovery_rising recovery_falling removal_rising removal_falling
        min_pulse_width minimum_period preset clear
        three_state_enable three_state_disable
    }
    variable senses {positive_unate negative_unate non_unate}

    # Templates of the library being written, by name
    variable templates {}
}

# Return the text of a whole library
proc uctile::liberty::library {name settings cells} {
    variable templates
    set templates [dict create]

    Name $name "library name"
    Keys $settings {voltage temperature generator command} {process} settings
    set voltage [Number [dict get $settings voltage] "settings voltage"]
    set temperature [Number [dict get $settings temperature] "settings temperature"]
    set process 1
    if {[dict exists $settings process]} {
        set process [Number [dict get $settings process] "settings process"]
    }
    set generator [Text [dict get $settings generator] "settings generator"]
    set command [Text [dict get $settings command] "settings command"]
    foreach line [list $generator $command] {
        if {[string first */ $line] >= 0} {
            error "liberty: settings line '$line' would end the header comment"
        }
    }

    # Write the cells first, so that their tables declare the templates
    set body {}
    set seen {}
    set number 0
    foreach cell $cells {
        incr number
        lappend body {*}[Cell $cell "cell $number"]
        set cell_name [dict get $cell name]
        if {$cell_name in $seen} {
            error "liberty: cell $cell_name is given twice"
        }
        lappend seen $cell_name
    }
    if {$number == 0} {
        error "liberty: library $name has no cells"
    }

    # Write the header
    set lines [list "/*" " * $generator" " * Command: $command" " */" "library ($name) \{"]
    lappend lines \
        "  comment : \"$generator\";" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1, pf);" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";"
    foreach {attribute value} {input_threshold 50 output_threshold 50 slew_lower_threshold 20 slew_upper_threshold 80} {
        foreach edge {rise fall} {
            lappend lines "  ${attribute}_pct_$edge : $value;"
        }
    }
    lappend lines \
        "  slew_derate_from_library : 1;" \
        "  nom_process : $process;" \
        "  nom_voltage : $voltage;" \
        "  nom_temperature : $temperature;" \
        "  operating_conditions ($name) \{" \
        "    process : $process;" \
        "    voltage : $voltage;" \
        "    temperature : $temperature;" \
        "  \}" \
        "  default_operating_conditions : $name;"

    # Declare the templates in name order
    foreach template [lsort [dict keys $templates]] {
        dict with templates $template {}
        set group lu_table_template
        if {$kind eq "power"} {
            set group power_lut_template
        }
        lappend lines "  $group ($template) \{"
        set axis 0
        foreach variable $variables {
            lappend lines "    variable_[incr axis] : $variable;"
        }
        set axis 0
        foreach points $index {
            lappend lines "    index_[incr axis] (\"[join $points {, }]\");"
        }
        lappend lines "  \}"
    }

    lappend lines {*}$body "\}"
    return [join $lines \n]\n
}

# Lines of one cell group
proc uctile::liberty::Cell {cell where} {
    Keys $cell {name area leakage pins} {dont_touch dont_use ff} $where
    set name [Name [dict get $cell name] "$where name"]
    set where "cell $name"
    set lines [list "  cell ($name) \{" "    area : [Quantity [dict get $cell area] "$where area"];"]
    foreach flag {dont_touch dont_use} {
        if {[dict exists $cell $flag]} {
            lappend lines "    $flag : [Boolean [dict get $cell $flag] "$where $flag"];"
        }
    }

    # Collect the pin names first, so that a timing group or a condition
    # can refer to any pin
    set pins [dict get $cell pins]
    set names {}
    set number 0
    foreach pin $pins {
        set place "$where pin [incr number]"
        Keys $pin {name direction capacitance} {clock rise_capacitance fall_capacitance max_transition max_capacitance function timing internal_power} $place
        set pin_name [Name [dict get $pin name] "$place name"]
        if {$pin_name in $names} {
            error "liberty: $where has pin $pin_name twice"
        }
        lappend names $pin_name
    }
    if {$number == 0} {
        error "liberty: $where has no pins"
    }

    # Check the ff states, which a function or next state may name
    set states {}
    if {[dict exists $cell ff]} {
        set ff [dict get $cell ff]
        Keys $ff {names clocked_on next_state} {} "$where ff"
        set states [dict get $ff names]
        if {[llength $states] != 2} {
            error "liberty: $where ff needs two state names, got '$states'"
        }
        foreach state $states {
            Name $state "$where ff state"
            if {$state in $names} {
                error "liberty: $where ff state $state is also a pin"
            }
        }
    }

    # Write leakage by state, and its mean
    set leakage [dict get $cell leakage]
    if {[llength $leakage] == 0} {
        error "liberty: $where has no leakage states"
    }
    set groups {}
    set total 0.0
    set number 0
    foreach state $leakage {
        set place "$where leakage [incr number]"
        Keys $state {value} {when} $place
        set value [Quantity [dict get $state value] "$place value"]
        set total [expr {$total + $value}]
        lappend groups "    leakage_power () \{"
        if {[dict exists $state when]} {
            lappend groups "      when : \"[Expression [dict get $state when] $names "$place when"]\";"
        }
        lappend groups "      value : $value;" "    \}"
    }
    lappend lines "    cell_leakage_power : [Number [expr {$total / $number}] "$where mean leakage"];"
    lappend lines {*}$groups

    if {[dict exists $cell ff]} {
        lappend lines "    ff ([join $states {, }]) \{" \
            "      clocked_on : \"[Expression [dict get $ff clocked_on] $names "$where ff clocked_on"]\";" \
            "      next_state : \"[Expression [dict get $ff next_state] [concat $names $states] "$where ff next_state"]\";" \
            "    \}"
    }

    foreach pin $pins {
        lappend lines {*}[Pin $pin $names $states "$where pin [dict get $pin name]"]
    }
    lappend lines "  \}"
    return $lines
}

proc uctile::liberty::Pin {pin names states where} {
    variable timing_types
    variable senses
    set direction [dict get $pin direction]
    if {$direction ni {input output}} {
        error "liberty: $where has direction '$direction', expected input or output"
    }
    set lines [list "    pin ([dict get $pin name]) \{" "      direction : $direction;"]
    if {[dict exists $pin clock]} {
        lappend lines "      clock : [Boolean [dict get $pin clock] "$where clock"];"
    }
    foreach attribute {capacitance rise_capacitance fall_capacitance max_transition max_capacitance} {
        if {[dict exists $pin $attribute]} {
            lappend lines "      $attribute : [Quantity [dict get $pin $attribute] "$where $attribute"];"
        }
    }
    if {[dict exists $pin function]} {
        lappend lines "      function : \"[Expression [dict get $pin function] [concat $names $states] "$where function"]\";"
    }

    # Write timing arcs
    set number 0
    foreach timing [Optional $pin timing] {
        set place "$where timing [incr number]"
        Keys $timing {related_pin timing_type tables} {timing_sense} $place
        set related [Related [dict get $timing related_pin] $names $place]
        set type [dict get $timing timing_type]
        if {$type ni $timing_types} {
            error "liberty: $place has an unknown timing_type '$type'"
        }
        lappend lines "      timing () \{" "        related_pin : \"$related\";" "        timing_type : $type;"
        if {[dict exists $timing timing_sense]} {
            set sense [dict get $timing timing_sense]
            if {$sense ni $senses} {
                error "liberty: $place has an unknown timing_sense '$sense'"
            }
            lappend lines "        timing_sense : $sense;"
        }
        lappend lines {*}[Tables [dict get $timing tables] {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} $place] "      \}"
    }

    # Write internal power
    set number 0
    foreach power [Optional $pin internal_power] {
        set place "$where internal_power [incr number]"
        Keys $power {tables} {related_pin when} $place
        lappend lines "      internal_power () \{"
        if {[dict exists $power related_pin]} {
            lappend lines "        related_pin : \"[Related [dict get $power related_pin] $names $place]\";"
        }
        if {[dict exists $power when]} {
            lappend lines "        when : \"[Expression [dict get $power when] $names "$place when"]\";"
        }
        lappend lines {*}[Tables [dict get $power tables] {rise_power fall_power} $place] "      \}"
    }
    lappend lines "    \}"
    return $lines
}

# Lines of the table groups of one timing or internal_power group
proc uctile::liberty::Tables {tables allowed where} {
    if {[catch {dict size $tables} count] || $count == 0} {
        error "liberty: $where needs a dict of one or more tables"
    }
    set lines {}
    dict for {group table} $tables {
        if {$group ni $allowed} {
            error "liberty: $where has table '$group', expected one of [join $allowed {, }]"
        }
        lassign [Table $group $table "$where $group"] template index rows
        lappend lines "        $group ($template) \{"
        set axis 0
        foreach points $index {
            lappend lines "          index_[incr axis] (\"[join $points {, }]\");"
        }
        if {[llength $index] == 1} {
            lappend lines "          values (\"[join [lindex $rows 0] {, }]\");"
        } else {
            lappend lines "          values ( \\"
            set last [expr {[llength $rows] - 1}]
            set number 0
            foreach row $rows {
                set separator [expr {$number < $last ? ", \\" : " \\"}]
                lappend lines "            \"[join $row {, }]\"$separator"
                incr number
            }
            lappend lines "          );"
        }
        lappend lines "        \}"
    }
    return $lines
}

# Check one table, declare its template, and return the template name,
# the written index lists and the written rows (one row for a 1-D table)
proc uctile::liberty::Table {group table where} {
    variable variables
    variable kinds
    variable usual
    variable tags
    variable templates

    Keys $table {variables index values} {} $where
    set names [dict get $table variables]
    set count [llength $names]
    if {$count < 1 || $count > 2} {
        error "liberty: $where has $count variables, expected 1 or 2"
    }
    foreach name $names {
        if {$name ni $variables} {
            error "liberty: $where has an unknown variable '$name'"
        }
    }
    if {$count == 2 && [lindex $names 0] eq [lindex $names 1]} {
        error "liberty: $where names [lindex $names 0] twice"
    }

    # OpenSTA takes a power table only over the input's own transition
    set kind [dict get $kinds $group]
    foreach name $names {
        if {$name ni [dict get $usual $kind]} {
            error "liberty: $where is a $kind table, which cannot have the variable '$name'"
        }
    }

    # Check index lists as written, so that no two points print alike
    set index [dict get $table index]
    if {[llength $index] != $count} {
        error "liberty: $where has [llength $index] index lists for $count variables"
    }
    set written {}
    set sizes {}
    set axis 0
    foreach points $index {
        set place "$where index_[incr axis]"
        if {[llength $points] == 0} {
            error "liberty: $place is empty"
        }
        set texts {}
        foreach point $points {
            set text [Number $point $place]
            if {[llength $texts] > 0 && $text <= [lindex $texts end]} {
                error "liberty: $place is not strictly increasing: $points"
            }
            lappend texts $text
        }
        lappend written $texts
        lappend sizes [llength $texts]
    }

    # Check values, one row per index_1 point in a 2-D table
    set values [dict get $table values]
    if {$count == 1} {
        if {[llength $values] != [lindex $sizes 0]} {
            error "liberty: $where has [llength $values] values, index_1 has [lindex $sizes 0]"
        }
        set values [list $values]
    } elseif {[llength $values] != [lindex $sizes 0]} {
        error "liberty: $where has [llength $values] rows, index_1 has [lindex $sizes 0]"
    }
    set rows {}
    set number 0
    foreach row $values {
        incr number
        if {$count == 2 && [llength $row] != [lindex $sizes 1]} {
            error "liberty: $where row $number has [llength $row] values, index_2 has [lindex $sizes 1]"
        }
        lappend rows [lmap value $row {Number $value "$where value"}]
    }

    # Name the template by kind, variables and sizes
    set template ${kind}_template_[join $sizes x]
    if {$names ne [lrange [dict get $usual $kind] 0 $count-1]} {
        foreach name $names {
            append template _[dict get $tags $name]
        }
    }
    if {![dict exists $templates $template]} {
        dict set templates $template [dict create kind $kind variables $names index $written]
    }
    return [list $template $written $rows]
}

# Check that a dict holds the required keys and no others
proc uctile::liberty::Keys {item required optional where} {
    if {[catch {dict size $item}]} {
        error "liberty: $where is not a dict: '$item'"
    }
    foreach key $required {
        if {![dict exists $item $key]} {
            error "liberty: $where has no $key"
        }
    }
    foreach key [dict keys $item] {
        if {$key ni $required && $key ni $optional} {
            error "liberty: $where has an unknown key '$key'"
        }
    }
}

proc uctile::liberty::Optional {item key} {
    if {[dict exists $item $key]} {
        return [dict get $item $key]
    }
    return {}
}

# Write a number with six significant digits, and zero without a sign
proc uctile::liberty::Number {value where} {
    set number [uctile::number liberty $where $value]
    if {$number == 0} {
        return 0
    }
    format %.6g $number
}

proc uctile::liberty::Quantity {value where} {
    set text [Number $value $where]
    if {$text < 0} {
        error "liberty: $where is negative: $value"
    }
    return $text
}

proc uctile::liberty::Boolean {value where} {
    if {![string is boolean -strict $value]} {
        error "liberty: $where is not a boolean: '$value'"
    }
    return [expr {$value ? "true" : "false"}]
}

proc uctile::liberty::Name {value where} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "liberty: $where is not a name: '$value'"
    }
    return $value
}

# A quoted string holds one line and no quote or backslash
proc uctile::liberty::Text {value where} {
    if {$value eq "" || [regexp {["\\\n]} $value]} {
        error "liberty: $where cannot be written as a quoted string: '$value'"
    }
    return $value
}

# A Boolean expression, whose every name must be one of the names given
proc uctile::liberty::Expression {value names where} {
    set text [Text $value $where]
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$name ni $names} {
            error "liberty: $where names '$name', which is not [expr {[llength $names] ? "one of [join $names {, }]" : "a pin"}]"
        }
    }
    return $text
}

proc uctile::liberty::Related {value names where} {
    if {$value ni $names} {
        error "liberty: $where is related to '$value', which is not a pin of the cell"
    }
    return $value
}
