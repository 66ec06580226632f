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
    set edge [uctile::specify::timing [uctile::specify::pin $cell Q] CKP rising_edge]
    set power [lindex [uctile::specify::groups [uctile::specify::pin $cell CKP] internal_power] 0]
    set pins [dict get $liberty_cell pins]
    set written_edge [lindex [dict get [lindex $pins 3] timing] 0]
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
    word {{"0.101, 0.152"} {"0.101, x"}} "specify: cell_rise values has 'x', which is not a number" \
    shape {{"0.101, 0.152"} {"0.101, 0.152, 0.2"}} "specify: cell_rise table has rows of 3 2 values, expected 2 2" \
] {
    test specify-1.$name "refused: $name" -body {
        uctile::specify::block [string map $map $fixture] uctile_dff
    } -returnCodes error -result $result
}

puts "specify.test: the specify block"
test specify-2.1 {the fixture gives middle delays and the largest constraints} -body {
    uctile::specify::block $fixture uctile_dff
} -result [join {
    "    specify"
    "        (posedge CKP => (Q +: D)) = (0.101, 0.094);"
    "        $setuphold(posedge CKP, posedge D, 0.063, 0.009);"
    "        $setuphold(posedge CKP, negedge D, 0.071, 0.003);"
    "        $width(posedge CKP, 0.125);"
    "        $width(negedge CKP, 0.145);"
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
} -result {        (posedge CKP => (Q -: D)) = (0.300, 0.350);}

foreach {name change result} {
    no_cell {} {specify: library uctile_fixture has 0 cell groups named nocell}
    no_ff {dict unset cell ff} {specify: pin Q of uctile_dff has a rising_edge arc in a cell with no ff}
    ff_clock {dict set cell ff clocked_on CLK} {specify: cell uctile_dff has 0 pin groups named CLK}
    ff_output {dict set cell ff next_state Q} {specify: the ff of cell uctile_dff names Q, which is not an input pin}
    function {pin_set Q function IQX} {specify: pin Q has function 'IQX', which is neither ff state}
    edge_clock {timing_set Q 0 related_pin CKN} {specify: pin Q has 0 rising_edge timing groups from CKP}
    no_hold {timing_set D 1 timing_type hold_falling} {specify: pin D has 0 hold_rising timing groups from CKP}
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

test specify-4.3 {the script writes to a second file and names the library by its file name} -body {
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

removeDirectory specify_scratch
cleanupTests
