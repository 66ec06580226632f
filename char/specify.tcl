# Verilog timing from Liberty

source [file join [file dirname [file dirname [file normalize [info script]]]] magic number.tcl]

namespace eval uctile::specify {
    namespace export read_liberty groups attribute cell pin timing table check_tables block rewrite write_timing

    variable start_pattern "// Timing from *, written by char/specify.tcl"
    variable end_marker "// End of generated timing"

    # Tables of delays and transitions, whose entries cannot be negative.
    # Setup and hold can be, so their tables are not listed.
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
}

# Read the Liberty that char/liberty.tcl writes. Every group is returned as
# a dict of type (library, cell, pin, ...), args (the words in its
# parentheses), simple (attribute name to value), complex (attribute name
# to its list of arguments), groups (the groups inside it, in file order)
# and line (where it opens). Quotes are taken off values and arguments.
# The whole text must be one library group, which is returned.
proc uctile::specify::read_liberty {text} {
    set lines [split $text \n]

    # Split into tokens of line, kind and text, without comments or continuations
    set tokens {}
    set comment 0
    set number 0
    foreach line $lines {
        incr number
        set rest $line
        set kept ""
        while {$rest ne ""} {
            if {$comment} {
                set end [string first */ $rest]
                if {$end < 0} {
                    break
                }
                set rest [string range $rest $end+2 end]
                set comment 0
            } else {
                set start [string first /* $rest]
                if {$start < 0} {
                    append kept $rest
                    break
                }
                append kept [string range $rest 0 $start-1] " "
                set rest [string range $rest $start+2 end]
                set comment $number
            }
        }
        set pieces [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+-]+|\S} $kept]
        set last [expr {[llength $pieces] - 1}]
        set position 0
        foreach piece $pieces {
            if {[string index $piece 0] eq "\""} {
                lappend tokens [list $number string [string range $piece 1 end-1]]
            } elseif {[regexp {^[A-Za-z0-9_.+-]+$} $piece]} {
                lappend tokens [list $number word $piece]
            } elseif {$piece eq "\\" && $position == $last} {
                # A backslash at the line end continues the statement on the next line
            } elseif {$piece in {"{" "}" ( ) : ; ,}} {
                lappend tokens [list $number mark $piece]
            } else {
                Unreadable $lines $number
            }
            incr position
        }
    }
    if {$comment} {
        error "specify: the comment opened on line $comment is not closed"
    }

    # Parse statements into nested groups
    set stack {}
    set done {}
    set count [llength $tokens]
    set index 0
    while {$index < $count} {
        lassign [lindex $tokens $index] line kind word
        if {$kind eq "mark" && $word eq "\}"} {
            if {[llength $stack] == 0} {
                Unreadable $lines $line
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {[llength $stack] == 0} {
                lappend done $group
            } else {
                set parent [lindex $stack end]
                dict lappend parent groups $group
                lset stack end $parent
            }
            incr index
            continue
        }
        if {$kind ne "word"} {
            Unreadable $lines $line
        }
        set name $word
        set previous $line
        lassign [Next $tokens [incr index] $lines $previous] line kind word
        if {$kind eq "mark" && $word eq ":"} {
            set previous $line
            lassign [Next $tokens [incr index] $lines $previous] line kind value
            if {$kind ni {word string}} {
                Unreadable $lines [Blame $line $previous]
            }
            Expect $tokens [incr index] ";" $lines $line
            incr index
            if {[llength $stack] == 0} {
                Unreadable $lines $line
            }
            set group [lindex $stack end]
            if {[dict exists $group simple $name]} {
                error "specify: line $line repeats attribute $name"
            }
            dict set group simple $name $value
            lset stack end $group
            continue
        }
        if {!($kind eq "mark" && $word eq "(")} {
            Unreadable $lines [Blame $line $previous]
        }

        # Read arguments up to the closing parenthesis
        set arguments {}
        while 1 {
            set previous $line
            lassign [Next $tokens [incr index] $lines $previous] line kind word
            if {$kind eq "mark" && $word eq ")" && [llength $arguments] == 0} {
                break
            }
            if {$kind ni {word string}} {
                Unreadable $lines [Blame $line $previous]
            }
            lappend arguments $word
            set previous $line
            lassign [Next $tokens [incr index] $lines $previous] line kind word
            if {$kind eq "mark" && $word eq ")"} {
                break
            }
            if {!($kind eq "mark" && $word eq ",")} {
                Unreadable $lines [Blame $line $previous]
            }
        }
        set previous $line
        lassign [Next $tokens [incr index] $lines $previous] line kind word
        incr index
        if {$kind eq "mark" && $word eq "\{"} {
            lappend stack [dict create type $name args $arguments simple {} complex {} groups {} line $line]
        } elseif {$kind eq "mark" && $word eq ";" && [llength $stack] > 0} {
            set group [lindex $stack end]
            if {[dict exists $group complex $name]} {
                error "specify: line $line repeats attribute $name"
            }
            dict set group complex $name $arguments
            lset stack end $group
        } else {
            Unreadable $lines [Blame $line $previous]
        }
    }

    if {[llength $stack] > 0} {
        set group [lindex $stack end]
        error "specify: the [dict get $group type] group opened on line [dict get $group line] is not closed"
    }
    if {[llength $done] != 1 || [dict get [lindex $done 0] type] ne "library"} {
        error "specify: the text is not one library group"
    }
    return [lindex $done 0]
}

# Token at an index; running out of text blames the last line read
proc uctile::specify::Next {tokens index lines line} {
    if {$index >= [llength $tokens]} {
        Unreadable $lines $line
    }
    return [lindex $tokens $index]
}

proc uctile::specify::Expect {tokens index mark lines line} {
    lassign [Next $tokens $index $lines $line] next kind word
    if {!($kind eq "mark" && $word eq $mark)} {
        Unreadable $lines [Blame $next $line]
    }
}

# A statement broken off at the end of a line is blamed on that line
proc uctile::specify::Blame {line previous} {
    expr {$line > $previous ? $previous : $line}
}

proc uctile::specify::Unreadable {lines number} {
    error "specify: line $number cannot be read: '[string trim [lindex $lines $number-1]]'"
}

# Groups of one type inside a group, with the given first argument if any
proc uctile::specify::groups {group type args} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type
                && ([llength $args] == 0 || [lindex [dict get $child args] 0] eq [lindex $args 0])} {
            lappend found $child
        }
    }
    return $found
}

# Value of a simple attribute, which must be present
proc uctile::specify::attribute {group name} {
    if {![dict exists $group simple $name]} {
        error "specify: [Label $group] has no $name"
    }
    return [dict get $group simple $name]
}

proc uctile::specify::Label {group} {
    string trim "[dict get $group type] [dict get $group args]"
}

proc uctile::specify::Only {group type name} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        error "specify: [Label $group] has [llength $found] $type groups named $name"
    }
    return [lindex $found 0]
}

proc uctile::specify::cell {library name} {
    Only $library cell $name
}

proc uctile::specify::pin {cell name} {
    Only $cell pin $name
}

# The one timing group of a pin with this related pin and timing type
proc uctile::specify::timing {pin related type} {
    set found {}
    foreach group [groups $pin timing] {
        if {[attribute $group related_pin] eq $related && [attribute $group timing_type] eq $type} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "specify: [Label $pin] has [llength $found] $type timing groups from $related"
    }
    return [lindex $found 0]
}

# A table of a timing or power group, as char/liberty.tcl takes it:
# variables, index lists and values (a flat list for one variable, rows over
# index_1 for two). Where names the group's cell and pin in a refusal.
proc uctile::specify::table {library group name {where {}}} {
    variable delay_tables
    set table [groups $group $name]
    if {[llength $table] != 1} {
        error "specify: [Label $group] has [llength $table] $name tables"
    }
    set table [lindex $table 0]
    set template [lindex [dict get $table args] 0]
    set found [concat [groups $library lu_table_template $template] [groups $library power_lut_template $template]]
    if {[llength $found] != 1} {
        error "specify: $name uses template '$template', declared [llength $found] times"
    }
    set template [lindex $found 0]

    set place [string trim "$where $name"]
    set variables {}
    set index {}
    foreach axis {1 2} {
        if {![dict exists $template simple variable_$axis]} {
            break
        }
        lappend variables [dict get $template simple variable_$axis]
        if {![dict exists $table complex index_$axis]} {
            error "specify: $name table has no index_$axis"
        }
        lappend index [Numbers [dict get $table complex index_$axis] "$place index_$axis" finite]
    }
    if {![dict exists $table complex values]} {
        error "specify: $name table has no values"
    }
    set kind [expr {$name in $delay_tables ? "nonnegative" : "finite"}]
    set rows [lmap row [dict get $table complex values] {Numbers [list $row] "$place values" $kind}]
    set shape [lmap row $rows {llength $row}]
    if {[llength $variables] == 1} {
        set rows [lindex $rows 0]
        set wanted [llength [lindex $index 0]]
    } else {
        set wanted [lrepeat [llength [lindex $index 0]] [llength [lindex $index 1]]]
    }
    if {$shape ne $wanted} {
        error "specify: $name table has rows of $shape values, expected $wanted"
    }
    return [dict create variables $variables index $index values $rows]
}

# Numbers of comma-separated strings, each kept as written once it reads
# as a number of the kind
proc uctile::specify::Numbers {strings where kind} {
    set numbers {}
    foreach string $strings {
        foreach value [split $string ,] {
            set value [string trim $value]
            uctile::number specify $where $value $kind
            lappend numbers $value
        }
    }
    return $numbers
}

# Read every table of a cell, so that a bad entry fails even in a table
# that the block does not use
proc uctile::specify::check_tables {library cell name} {
    foreach pin [groups $cell pin] {
        set place "cell $name pin [lindex [dict get $pin args] 0]"
        foreach group [dict get $pin groups] {
            switch -- [dict get $group type] {
                timing {
                    set where "$place [Arc $group]"
                }
                internal_power {
                    set where "$place internal_power"
                }
                default {
                    continue
                }
            }
            foreach child [dict get $group groups] {
                if {[dict exists $child complex values]} {
                    table $library $group [dict get $child type] $where
                }
            }
        }
    }
}

# Timing type and related pin of a timing group, as far as it gives them
proc uctile::specify::Arc {group} {
    set words {}
    if {[dict exists $group simple timing_type]} {
        lappend words [dict get $group simple timing_type]
    } else {
        lappend words timing
    }
    if {[dict exists $group simple related_pin]} {
        lappend words from [dict get $group simple related_pin]
    }
    join $words " "
}

# Table entry at the middle index of each axis
proc uctile::specify::Middle {table} {
    set values [dict get $table values]
    foreach points [dict get $table index] {
        set values [lindex $values [expr {([llength $points] - 1) / 2}]]
    }
    return $values
}

proc uctile::specify::Largest {table} {
    set values [dict get $table values]
    if {[llength [dict get $table index]] == 2} {
        set values [concat {*}$values]
    }
    tcl::mathfunc::max {*}$values
}

# Specify block of a flip-flop cell
proc uctile::specify::block {text name} {
    set library [read_liberty $text]
    set cell [cell $library $name]
    check_tables $library $cell $name
    set ff [groups $cell ff]
    if {[llength $ff] != 1} {
        error "specify: cell $name has [llength $ff] ff groups, expected one"
    }
    set ff [lindex $ff 0]
    lassign [dict get $ff args] state inverted
    set clock [attribute $ff clocked_on]
    set data [attribute $ff next_state]
    foreach input [list $clock $data] {
        if {[attribute [pin $cell $input] direction] ne "input"} {
            error "specify: the ff of cell $name names $input, which is not an input pin"
        }
    }

    set lines [list "    specify"]

    # Add clock-to-output paths
    foreach output [groups $cell pin] {
        set types [lmap group [groups $output timing] {attribute $group timing_type}]
        if {[attribute $output direction] ne "output" || "rising_edge" ni $types} {
            continue
        }
        set output_name [lindex [dict get $output args] 0]
        set function [attribute $output function]
        if {$function eq $state} {
            set polarity +:
        } elseif {$function eq $inverted && $inverted ne ""} {
            set polarity -:
        } else {
            error "specify: pin $output_name has function '$function', which is neither ff state"
        }
        set edge [timing $output $clock rising_edge]
        set rise [Middle [table $library $edge cell_rise]]
        set fall [Middle [table $library $edge cell_fall]]
        lappend lines [format "        (posedge %s => (%s %s %s)) = (%.3f, %.3f);" \
            $clock $output_name $polarity $data $rise $fall]
    }

    # Add setup and hold checks, then pulse widths
    foreach input [groups $cell pin] {
        if {[attribute $input direction] ne "input"} {
            continue
        }
        set input_name [lindex [dict get $input args] 0]
        set types [lmap group [groups $input timing] {attribute $group timing_type}]
        if {"setup_rising" in $types || "hold_rising" in $types} {
            set setup [timing $input $clock setup_rising]
            set hold [timing $input $clock hold_rising]
            foreach edge {posedge negedge} group {rise_constraint fall_constraint} {
                lappend lines [format "        \$setuphold(posedge %s, %s %s, %.3f, %.3f);" \
                    $clock $edge $input_name \
                    [Largest [table $library $setup $group]] [Largest [table $library $hold $group]]]
            }
        }
        if {"min_pulse_width" in $types} {
            set width [timing $input $input_name min_pulse_width]
            foreach edge {posedge negedge} group {rise_constraint fall_constraint} {
                lappend lines [format "        \$width(%s %s, %.3f);" \
                    $edge $input_name [Largest [table $library $width $group]]]
            }
        }
    }
    lappend lines "    endspecify"
    return [join $lines \n]
}

# Place a block before endmodule, in place of any block written before
proc uctile::specify::rewrite {verilog block libpath} {
    variable start_pattern
    variable end_marker
    set lines [split $verilog \n]

    # Find the old block's markers
    set starts {}
    set ends {}
    set number 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {[string match $start_pattern $trimmed]} {
            lappend starts $number
        } elseif {$trimmed eq $end_marker} {
            lappend ends $number
        }
        incr number
    }
    if {[llength $starts] > 1 || [llength $starts] != [llength $ends]
            || ([llength $starts] == 1 && [lindex $starts 0] > [lindex $ends 0])} {
        error "specify: the generated timing markers are unbalanced ([llength $starts] start and [llength $ends] end lines)"
    }

    # Drop the old block with the blank line put before it
    if {[llength $starts] == 1} {
        set first [lindex $starts 0]
        if {$first > 0 && [string trim [lindex $lines $first-1]] eq ""} {
            incr first -1
        }
        set lines [lreplace $lines $first [lindex $ends 0]]
    }

    # Insert before the one endmodule
    set modules [lsearch -all -regexp $lines {^\s*endmodule\M}]
    if {[llength $modules] != 1} {
        error "specify: the Verilog text has [llength $modules] endmodule lines, expected one"
    }
    if {[lsearch -regexp $lines {^\s*specify\M}] >= 0} {
        error "specify: the Verilog text has a specify block of its own"
    }
    set at [lindex $modules 0]
    set added {}
    if {$at > 0 && [string trim [lindex $lines $at-1]] ne ""} {
        lappend added ""
    }
    lappend added "    // Timing from $libpath, written by char/specify.tcl" {*}[split $block \n] "    $end_marker"
    return [join [linsert $lines $at {*}$added] \n]
}

# Write a Verilog file with the timing of a cell, and say what was done.
# The block names the library by its file name, so that a model written
# from build/lib equals the committed one written from lib/. The folder of
# the output must exist, because a mistyped path would otherwise leave a
# model where nothing reads it.
proc uctile::specify::write_timing {libpath name source {output {}}} {
    if {$output eq {}} {
        set output $source
    }
    set folder [file dirname $output]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        error "specify: the output folder $folder is a file, not a folder"
    }
    if {![file isdirectory $folder]} {
        error "specify: the output folder $folder does not exist"
    }
    set old [Read $source]
    set label [file tail $libpath]
    set new [rewrite $old [block [Read $libpath] $name] $label]
    if {$output eq $source && $new eq $old} {
        return "specify: $output already holds the timing of $name from $label"
    }
    set channel [open $output w]
    puts -nonewline $channel $new
    close $channel
    return "specify: wrote the timing of $name from $libpath into $output"
}

proc uctile::specify::Read {path} {
    if {[catch {open $path r} channel]} {
        error "specify: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Text of a macro in LEF, from its MACRO line to its END line
proc uctile::specify::lef_macro {lef name} {
    set quoted [regsub -all {\W} $name {\\&}]
    if {![regexp -line -indices "^\\s*MACRO\\s+$quoted\\s*$" $lef start]} {
        error "lef: the LEF has no MACRO $name"
    }
    set body [string range $lef [lindex $start 1] end]
    if {![regexp -line -indices "^\\s*END\\s+$quoted\\s*$" $body end]} {
        error "lef: MACRO $name in the LEF has no END line"
    }
    string range $body 0 [lindex $end 0]
}

# Size of a macro from LEF text (um)
proc uctile::specify::lef_size {lef name} {
    set body [lef_macro $lef $name]
    set sizes [regexp -line -all -inline {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $body]
    if {[llength $sizes] == 0} {
        error "lef: MACRO $name in the LEF has no SIZE"
    }
    if {[llength $sizes] > 3} {
        error "lef: MACRO $name in the LEF has [expr {[llength $sizes] / 3}] SIZE lines"
    }
    lassign $sizes -> width height
    foreach side {width height} {
        uctile::number lef "MACRO $name SIZE $side" [set $side] positive
    }
    return [list $width $height]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh char/specify.tcl LIB CELL VERILOG ?OUTPUT?"
        exit 2
    }
    if {[catch {uctile::specify::write_timing {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
