# Specify block tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]
source [file join $root tests cases liberty_cell.tcl]

set scratch [makeDirectory specify_scratch]
set library_path [file join $root tests cases liberty_expected.lib]
set model_path [file join $root tests cases specify_model.v]
foreach {name path} [list fixture $library_path model $model_path] {
    set channel [open $path r]
    set $name [read $channel]
    close $channel
}

# Write the fixture library after a change to its cell
proc written {change} {
    set cell $::liberty_cell
    eval $change
    uctile::liberty::library uctile_fixture {voltage 1.2 temperature 25 generator fixture command fixture} [list $cell]
}

# Change a key of one pin, or of one of its timing groups
proc pin_set {name key value} {
    upvar 1 cell cell
    dict set cell pins [lmap pin [dict get $cell pins] {
        if {[dict get $pin name] eq $name} {
            dict set pin $key $value
        }
        set pin
    }]
}

proc timing_set {name number args} {
    upvar 1 cell cell
    foreach pin [dict get $cell pins] {
        if {[dict get $pin name] eq $name} {
            set timings [dict get $pin timing]
            set timing [lindex $timings $number]
            dict set timing {*}$args
            lset timings $number $timing
        }
    }
    pin_set $name timing $timings
}

# Table dict with its lists in canonical form
proc canonical {table} {
    dict create variables [list {*}[dict get $table variables]] \
        index [lmap axis [dict get $table index] {list {*}$axis}] \
        values [lmap row [dict get $table values] {list {*}$row}]
}

puts "specify.test: reading Liberty"
test specify-1.1 {tables read back as they were written} -body {
    set library [uctile::specify::read_liberty $fixture]
    set cell [uctile::specify::cell $library uctile_dff]
    set edge [uctile::specify::timing [uctile::specify::pin $cell Q] CK rising_edge]
    set power [lindex [uctile::specify::groups [uctile::specify::pin $cell CK] internal_power] 0]
    set pins [dict get $liberty_cell pins]
    set written_edge [lindex [dict get [lindex $pins 2] timing] 0]
    set written_power [lindex [dict get [lindex $pins 1] internal_power] 0]
    list \
        [expr {[uctile::specify::table $library $edge cell_rise] eq [canonical [dict get $written_edge tables cell_rise]]}] \
        [expr {[uctile::specify::table $library $power fall_power] eq [canonical [dict get $written_power tables fall_power]]}]
} -result {1 1}

test specify-1.2 {a garbled line fails with its number} -body {
    uctile::specify::read_liberty [string map {"area : 18.144;" "area 18.144;"} $fixture]
} -returnCodes error -result "specify: line [expr {[lsearch [split $fixture \n] {*area : 18.144;}] + 1}] cannot be read: 'area 18.144;'"

test specify-1.3 {a row without its trailing comma fails on that row} -body {
    uctile::specify::read_liberty [string map {{"0.041, 0.063",} {"0.041, 0.063"}} $fixture]
} -returnCodes error -result "specify: line [expr {[lsearch [split $fixture \n] {*"0.041, 0.063", *}] + 1}] cannot be read: '\"0.041, 0.063\" \\'"

test specify-1.4 {a group left open fails} -body {
    uctile::specify::read_liberty [string range $fixture 0 end-2]
} -returnCodes error -result {specify: the library group opened on line 5 is not closed}

test specify-1.5 {a comment left open fails} -body {
    uctile::specify::read_liberty "$fixture/* unclosed"
} -returnCodes error -result "specify: the comment opened on line [llength [split $fixture \n]] is not closed"

set area_line [expr {[lsearch [split $fixture \n] {*area : 18.144;}] + 1}]
set index_line [expr {[lsearch [split $fixture \n] {*index_1 ("0.02, 0.2");}] + 1}]
foreach {name map result} [list \
    no_semicolon {{area : 18.144;} {area : 18.144}} "specify: line $area_line cannot be read: 'area : 18.144'" \
    cut_short [list $fixture "library (x) \{\n  area :"] "specify: line 2 cannot be read: 'area :'" \
    stray_brace [list $fixture "$fixture\}"] "specify: line [llength [split $fixture \n]] cannot be read: '\}'" \
    same_simple {{area : 18.144;} {area : 18.144; area : 1;}} "specify: line $area_line repeats attribute area" \
    same_complex {{index_1 ("0.02, 0.2");} {index_1 ("0.02, 0.2"); index_1 ("1");}} "specify: line $index_line repeats attribute index_1" \
    not_library {library cell} "specify: the text is not one library group" \
    no_template {{lu_table_template (delay_template_2x2)} {lu_table_template (other)}} "specify: cell_rise uses template 'delay_template_2x2', declared 0 times" \
    no_table {{cell_rise (} {cell_ris (}} "specify: timing has 0 cell_rise tables" \
    no_function {{function : "IQ";} {}} "specify: pin Q has no function" \
    no_index {{index_2 ("0.001, 0.01");} {}} "specify: cell_rise table has no index_2" \
    word {{"0.101, 0.152"} {"0.101, x"}} "specify: cell uctile_dff pin Q rising_edge from CK cell_rise values must be a finite decimal number, got \"x\"" \
    shape {{"0.101, 0.152"} {"0.101, 0.152, 0.2"}} "specify: cell_rise table has rows of 3 2 values, expected 2 2" \
] {
    test specify-1.$name "refused: $name" -body {
        uctile::specify::block [string map $map $fixture] uctile_dff
    } -returnCodes error -result $result
}

puts "specify.test: numbers in the tables"
set q_arc "specify: cell uctile_dff pin Q rising_edge from CK"
foreach {name map result} [list \
    overflow {{"0.101, 0.152"} {"1e400, 0.152"}} \
        "$q_arc cell_rise values must be a finite decimal number, got \"1e400\", which overflows to Inf" \
    overflow_index {{index_2 ("0.001, 0.01");} {index_2 ("0.001, 1e400");}} \
        "$q_arc cell_rise index_2 must be a finite decimal number, got \"1e400\", which overflows to Inf" \
    infinity {{"0.031, 0.092"} {"0.031, Inf"}} \
        "$q_arc rise_transition values must be a finite decimal number, got \"Inf\"" \
    not_number {{"0.112, 0.161"} {"NaN, 0.161"}} \
        "$q_arc cell_fall values must be a finite decimal number, got \"NaN\"" \
    power_infinity {{"0.00182, 0.00197"} {"0.00182, -Inf"}} \
        "specify: cell uctile_dff pin CK internal_power rise_power values must be a finite decimal number, got \"-Inf\"" \
    hold_octal {{"0.009, -0.004"} {"010, -0.004"}} \
        "specify: cell uctile_dff pin D hold_rising from CK rise_constraint values must be a finite decimal number, got \"010\", whose leading zero Tcl reads as octal" \
    setup_underflow {{"0.041, 0.063"} {"1e-400, 0.063"}} \
        "specify: cell uctile_dff pin D setup_rising from CK rise_constraint values must be a finite decimal number, got \"1e-400\", which underflows to 0" \
    negative_delay {{"0.112, 0.161"} {"0.112, -0.161"}} \
        "$q_arc cell_fall values must not be negative, got -0.161" \
    negative_rise {{"0.033, 0.095"} {"-0.001, 0.095"}} \
        "$q_arc rise_transition values must not be negative, got -0.001" \
    negative_fall {{"0.027, 0.081"} {"0.027, -1e-9"}} \
        "$q_arc fall_transition values must not be negative, got -1e-9" \
] {
    test specify-5.$name "refused: $name" -body {
        uctile::specify::block [string map $map $fixture] uctile_dff
    } -returnCodes error -result $result
}

# A 3x3 delay table whose middle entry, the one the block takes, is set
proc middle_delay {value} {
    written [list timing_set Q 0 tables cell_rise [dict create \
        variables {input_net_transition total_output_net_capacitance} \
        index {{0.02 0.1 0.2} {0.001 0.005 0.01}} \
        values [list {0.1 0.2 0.3} [list 0.15 $value 0.35] {0.2 0.3 0.4}]]]
}

test specify-5.negative_middle {a negative delay in the middle of a cell_rise table is refused} -body {
    uctile::specify::block [middle_delay -0.05] uctile_dff
} -returnCodes error -result "$q_arc cell_rise values must not be negative, got -0.05"

test specify-5.zero_middle {a delay of zero, the least allowed, is written} -body {
    lindex [split [uctile::specify::block [middle_delay 0] uctile_dff] \n] 1
} -result {        (posedge CK => (Q +: D)) = (0.000, 0.094);}

# Setup and hold may be negative, so a table of only negative entries gives
# a negative check
proc negative_constraints {} {
    written {
        foreach {number rise fall} {
            0 {{-0.1 -0.2} {-0.15 -0.3}} {{-0.12 -0.22} {-0.14 -0.3}}
            1 {{-0.25 -0.3} {-0.26 -0.31}} {{-0.27 -0.28} {-0.29 -0.3}}
        } {
            foreach group {rise_constraint fall_constraint} values [list $rise $fall] {
                timing_set D $number tables $group [dict create \
                    variables {related_pin_transition constrained_pin_transition} \
                    index {{0.02 0.2} {0.02 0.2}} values $values]
            }
        }
    }
}

test specify-5.negative_hold {negative setup and hold tables are taken and written} -body {
    lrange [split [uctile::specify::block [negative_constraints] uctile_dff] \n] 2 3
} -result [list \
    {        $setuphold(posedge CK, posedge D, -0.100, -0.250);} \
    {        $setuphold(posedge CK, negedge D, -0.120, -0.270);}]

puts "specify.test: the size in LEF"
foreach {name size result} {
    plain {2.400 BY 3.780} {2.400 3.780}
    overflow {2.4 BY 1e400} {lef: MACRO uctile_dff SIZE height must be a finite decimal number, got "1e400", which overflows to Inf}
    octal {010 BY 3.78} {lef: MACRO uctile_dff SIZE width must be a finite decimal number, got "010", whose leading zero Tcl reads as octal}
    hex {0x2 BY 3.78} {lef: MACRO uctile_dff SIZE width must be a finite decimal number, got "0x2"}
    infinity {2.4 BY Inf} {lef: MACRO uctile_dff SIZE height must be a finite decimal number, got "Inf"}
    zero {0 BY 3.78} {lef: MACRO uctile_dff SIZE width must be greater than 0, got 0}
    negative {2.4 BY -3.78} {lef: MACRO uctile_dff SIZE height must be greater than 0, got -3.78}
} {
    test specify-6.$name "size $size" -body {
        uctile::specify::lef_size "MACRO uctile_dff\n  SIZE $size ;\nEND uctile_dff\n" uctile_dff
    } -returnCodes [expr {$name eq "plain" ? "ok" : "error"}] -result $result
}

puts "specify.test: the specify block"
test specify-2.1 {the fixture gives middle delays and the largest constraints} -body {
    uctile::specify::block $fixture uctile_dff
} -result [join {
    "    specify"
    "        (posedge CK => (Q +: D)) = (0.101, 0.094);"
    "        $setuphold(posedge CK, posedge D, 0.063, 0.009);"
    "        $setuphold(posedge CK, negedge D, 0.071, 0.003);"
    "        $width(posedge CK, 0.125);"
    "        $width(negedge CK, 0.145);"
    "    endspecify"
} \n]

test specify-2.2 {a 3x2 delay table gives its entry at row 1, column 0, and IQN a negative path} -body {
    set text [written {
        pin_set Q function IQN
        foreach {group values} {cell_rise {{0.1 0.2} {0.3 0.4} {0.5 0.6}} cell_fall {{0.15 0.25} {0.35 0.45} {0.55 0.65}}} {
            timing_set Q 0 tables $group [dict create variables {input_net_transition total_output_net_capacitance} \
                index {{0.02 0.1 0.2} {0.001 0.01}} values $values]
        }
    }]
    lindex [split [uctile::specify::block $text uctile_dff] \n] 1
} -result {        (posedge CK => (Q -: D)) = (0.300, 0.350);}

# The writer refuses a name that is no pin, so these are planted in the text
set ff_group "    ff (IQ, IQN) \{\n      clocked_on : \"CK\";\n      next_state : \"D\";\n    \}\n"
foreach {name map result} [list \
    no_ff [list $ff_group {}] {specify: cell uctile_dff has 0 ff groups, expected one} \
    two_ff [list $ff_group $ff_group$ff_group] {specify: cell uctile_dff has 2 ff groups, expected one} \
    ff_clock {{clocked_on : "CK";} {clocked_on : "CLK";}} {specify: cell uctile_dff has 0 pin groups named CLK} \
    function {{function : "IQ";} {function : "IQX";}} {specify: pin Q has function 'IQX', which is neither ff state} \
] {
    test specify-2.$name "refused: $name" -body {
        uctile::specify::block [string map $map $fixture] uctile_dff
    } -returnCodes error -result $result
}

foreach {name change result} {
    no_cell {} {specify: library uctile_fixture has 0 cell groups named nocell}
    ff_output {dict set cell ff next_state Q} {specify: the ff of cell uctile_dff names Q, which is not an input pin}
    edge_clock {timing_set Q 0 related_pin D} {specify: pin Q has 0 rising_edge timing groups from CK}
    no_hold {timing_set D 1 timing_type hold_falling} {specify: pin D has 0 hold_rising timing groups from CK}
} {
    test specify-2.$name "refused: $name" -body {
        uctile::specify::block [written $change] [expr {$name eq "no_cell" ? "nocell" : "uctile_dff"}]
    } -returnCodes error -result $result
}

puts "specify.test: placing the block"
set block [uctile::specify::block $fixture uctile_dff]
set placed [string map [list "        Q <= D;\nendmodule" [join [list "        Q <= D;" "" \
    "    // Timing from new.lib, written by char/specify.tcl" $block "    // End of generated timing" endmodule] \n]] $model]

test specify-3.1 {a block goes before endmodule after a blank line} -body {
    uctile::specify::rewrite $model $block new.lib
} -result $placed

test specify-3.2 {an old block is replaced} -body {
    set old [uctile::specify::rewrite $model "    specify\n    endspecify" old.lib]
    list [expr {$old ne $model}] [expr {[uctile::specify::rewrite $old $block new.lib] eq $placed}]
} -result {1 1}

foreach {name verilog result} [list \
    no_endmodule [string map {endmodule {}} $model] {specify: the Verilog text has 0 endmodule lines, expected one} \
    two_modules "$model\nmodule other;\nendmodule" {specify: the Verilog text has 2 endmodule lines, expected one} \
    start_only [string map {endmodule "// Timing from old.lib, written by char/specify.tcl\nendmodule"} $model] \
        {specify: the generated timing markers are unbalanced (1 start and 0 end lines)} \
    end_only [string map {endmodule "    // End of generated timing\nendmodule"} $model] \
        {specify: the generated timing markers are unbalanced (0 start and 1 end lines)} \
    reversed [string map {endmodule "    // End of generated timing\n    // Timing from old.lib, written by char/specify.tcl\nendmodule"} $model] \
        {specify: the generated timing markers are unbalanced (1 start and 1 end lines)} \
    own_block [string map {endmodule "    specify\n    endspecify\nendmodule"} $model] \
        {specify: the Verilog text has a specify block of its own} \
] {
    test specify-3.$name "refused: $name" -body {
        uctile::specify::rewrite $verilog $block new.lib
    } -returnCodes error -result $result
}

puts "specify.test: the script"
test specify-4.1 {the script rewrites a model once and then leaves it} -body {
    set copy [file join $scratch uctile_dff.v]
    file copy -force $model_path $copy
    set script [file join $root char specify.tcl]
    set first [exec [info nameofexecutable] $script $library_path uctile_dff $copy]
    set second [exec [info nameofexecutable] $script $library_path uctile_dff $copy]
    set channel [open $copy r]
    set text [read $channel]
    close $channel
    list [string match "specify: wrote *" $first] [string match "specify: * already holds *" $second] \
        [expr {$text eq [string map [list new.lib [file tail $library_path]] $placed]}]
} -result {1 1 1}

test specify-4.3 {the script writes to a second file and names the library by its file name} -setup {
    file mkdir [file join $scratch built]
} -body {
    set output [file join $scratch built uctile_dff.v]
    exec [info nameofexecutable] [file join $root char specify.tcl] $library_path uctile_dff $model_path $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    expr {$text eq [string map [list new.lib [file tail $library_path]] $placed]}
} -result 1

test specify-4.2 {a missing library fails the script} -body {
    list [catch {exec [info nameofexecutable] [file join $root char specify.tcl] \
        [file join $scratch missing.lib] uctile_dff [file join $scratch uctile_dff.v]} message] \
        [string match "specify: cannot read *missing.lib*" $message]
} -result {1 1}

# Run the script and return its exit status and what it printed
proc run_specify {args} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root char specify.tcl] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $reason 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

# Every file under a folder, with size, date and text
proc listing {folder} {
    set entries {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $path]} {
            lappend entries [list $path folder {*}[listing $path]]
            continue
        }
        set channel [open $path r]
        lappend entries [list $path [file size $path] [file mtime $path] [read $channel]]
        close $channel
    }
    return $entries
}

# An output folder holding a copy of the model, dated in the past, and a
# library written from the fixture after a change
proc script_case {name map} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set model [file join $folder uctile_dff.v]
    file copy -force $::model_path $model
    file mtime $model 1000000000
    set library [file join $::scratch $name.lib]
    set channel [open $library w]
    puts -nonewline $channel [string map $map $::fixture]
    close $channel
    list $folder $model $library
}

foreach {name map message} [list \
    overflow {{"0.101, 0.152"} {"1e400, 0.152"}} \
        "$q_arc cell_rise values must be a finite decimal number, got \"1e400\", which overflows to Inf" \
    infinity {{"0.101, 0.152"} {"Inf, 0.152"}} \
        "$q_arc cell_rise values must be a finite decimal number, got \"Inf\"" \
    not_number {{"0.094, 0.138"} {"nan, 0.138"}} \
        "$q_arc cell_fall values must be a finite decimal number, got \"nan\"" \
    negative_delay {{"0.101, 0.152"} {"-0.101, 0.152"}} \
        "$q_arc cell_rise values must not be negative, got -0.101" \
    negative_transition {{"0.027, 0.081"} {"-0.027, 0.081"}} \
        "$q_arc fall_transition values must not be negative, got -0.027" \
] {
    test specify-4.$name "the script refuses a library with $name entries and leaves the output folder" -body {
        lassign [script_case $name $map] folder model library
        set before [listing $folder]
        set to_new [run_specify $library uctile_dff $model [file join $folder written.v]]
        set in_place [run_specify $library uctile_dff $model]
        list {*}$to_new {*}$in_place [expr {$before eq [listing $folder]}]
    } -result [list 1 $message 1 $message 1]
}

test specify-4.negative_hold {the script writes a library whose hold is negative} -body {
    lassign [script_case negative_hold {{"-0.012, -0.021"} {"-0.250, -0.260"} {"0.009, -0.004"} {"-0.255, -0.265"}}] \
        folder model library
    set result [run_specify $library uctile_dff $model [file join $folder written.v]]
    set channel [open [file join $folder written.v] r]
    set text [read $channel]
    close $channel
    list [lindex $result 0] [regexp -all -inline {\$setuphold\(posedge CK, posedge D, [^)]*\);} $text]
} -result {0 {{$setuphold(posedge CK, posedge D, 0.063, -0.250);}}}

test specify-4.no_folder {the script refuses an output folder that does not exist and makes none} -body {
    set before [listing $scratch]
    set missing [file join $scratch missing]
    set result [run_specify $library_path uctile_dff $model_path [file join $missing deeper uctile_dff.v]]
    list {*}$result [file exists $missing] [expr {$before eq [listing $scratch]}]
} -result [list 1 "specify: the output folder [file join $scratch missing deeper] does not exist" 0 1]

test specify-4.folder_is_file {the script refuses an output folder that is a file} -body {
    set file [file join $scratch plain.txt]
    set channel [open $file w]
    puts $channel kept
    close $channel
    set before [listing $scratch]
    set result [run_specify $library_path uctile_dff $model_path [file join $file uctile_dff.v]]
    list {*}$result [expr {$before eq [listing $scratch]}]
} -result [list 1 "specify: the output folder [file join $scratch plain.txt] is a file, not a folder" 1]

removeDirectory specify_scratch
cleanupTests
