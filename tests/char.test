# Characteriser tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char specify.tcl]
source [file join $root study extraction.tcl]

set scratch [makeDirectory char_scratch]
set corner typ_1p20V_25C
set vdd [dict get [uctile::ngspice::corner $corner] vdd]
set netlist_path [file join $root build extracted uctile_dff.spice]
set library_path [file join $root build lib uctile_$corner.lib]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc near {value digits} {
    format %.${digits}g $value
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Set up the flip-flop at typ as char.tcl's main does
proc dff_setup {} {
    set folder [file join $::scratch dff]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [uctile::ngspice::header $::corner]
    close $channel
    set order [uctile::ngspice::ports [read_text $::netlist_path] uctile_dff [dict get $::uctile::char::ports flop]]
    dict create header $header netlist $::netlist_path cell uctile_dff order $order \
        vdd $::vdd folder $folder
}

puts "char.test: index grids"
test char-1.1 {a grid of exactly the limit passes} -body {
    uctile::char::grid_check load {0.001 0.01 0.1} 3
} -result {0.001 0.01 0.1}

test char-1.2 {a grid one point past the limit fails} -body {
    uctile::char::grid_check load {0.001 0.01 0.1 1} 3
} -returnCodes error -result {char: the load index has 4 points, more than 3}

test char-1.3 {an empty grid fails} -body {
    uctile::char::grid_check load {} 3
} -returnCodes error -result {char: the load index is empty}

test char-1.4 {a repeated point fails} -body {
    uctile::char::grid_check load {0.01 0.01} 3
} -returnCodes error -result {char: the load index is not increasing at 0.01}

test char-1.5 {a falling point fails} -body {
    uctile::char::grid_check load {0.1 0.01} 3
} -returnCodes error -result {char: the load index is not increasing at 0.01}

foreach {name value result} {
    1.6 abc {char: the load index point must be a finite decimal number, got "abc"}
    1.7 0 {char: the load index point must be greater than 0, got 0}
    1.8 -0.01 {char: the load index point must be greater than 0, got -0.01}
    1.9 Inf {char: the load index point must be a finite decimal number, got "Inf"}
    1.10 010 {char: the load index point must be a finite decimal number, got "010", whose leading zero Tcl reads as octal}
    1.11 0x10 {char: the load index point must be a finite decimal number, got "0x10"}
    1.12 1e400 {char: the load index point must be a finite decimal number, got "1e400", which overflows to Inf}
    1.13 1e-400 {char: the load index point must be a finite decimal number, got "1e-400", which underflows to 0}
    1.14 +0.1 {char: the load index holds '+0.1', which is not written as a bare decimal}
    1.15 1E-3 {char: the load index holds '1E-3', which is not written as a bare decimal}
} {
    test char-$name "a point of $value fails" -body {
        uctile::char::grid_check load [list $value 0.2] 3
    } -returnCodes error -result $result
}

test char-1.16 {the smallest and largest doubles are points} -body {
    uctile::char::grid_check load {4.9e-324 1.7976931348623157e308} 3
} -result {4.9e-324 1.7976931348623157e308}

puts "char.test: bisection in ngspice"
# Build a deck of a source on a resistor, whose level is the parameter searched
proc search_deck {lines} {
    join [list "* bisection on a resistor" ".param level=0" "Vlevel p 0 {level}" "Rload p 0 1k" \
        ".control" {*}$lines ".endc" ".end"] \n
}

proc search {name fail pass steps probe} {
    set lines [uctile::char::bisection $name level $fail $pass $steps [list op "let pass = $probe"]]
    set output [uctile::ngspice::run [file join $::scratch search] $name [search_deck $lines]]
    dict get [uctile::ngspice::measures $output $name] $name
}

test char-2.1 {alterparam, reset and op move the source} -body {
    set lines {}
    foreach {name level} {first 0.25 second 0.75} {
        lappend lines "alterparam level = $level" reset op "let $name = v(p)" "echo \"$name = \$&$name\""
    }
    set output [uctile::ngspice::run [file join $::scratch search] levels [search_deck $lines]]
    uctile::ngspice::measures $output {first second}
} -result {first 0.25 second 0.75}

test char-2.2 {a threshold passing above is found on its passing side} -body {
    set found [search above 0 1 6 "v(p) ge 0.3"]
    puts "char.test: threshold 0.3 passing above, found $found"
    expr {$found >= 0.3 && $found - 0.3 <= 1.0 / 64}
} -result 1

test char-2.3 {a threshold passing below, with the failing end above, is found on its passing side} -body {
    set found [search below 1 0 6 "v(p) le 0.7"]
    puts "char.test: threshold 0.7 passing below, found $found"
    expr {$found <= 0.7 && 0.7 - $found <= 1.0 / 64}
} -result 1

test char-2.4 {a passing end that fails fails the run} -body {
    search short 0 0.2 6 "v(p) ge 0.3"
} -returnCodes error -match glob -result {*reported 'Error: the passing end of short fails at 0.2'*}

test char-2.5 {a failing end that passes fails the run} -body {
    search long 0.4 1 6 "v(p) ge 0.3"
} -returnCodes error -match glob -result {*reported 'Error: the failing end of long passes at 0.4'*}

test char-2.6 {six steps are taken} -body {
    expr {"repeat 6" in [uctile::char::bisection knee level 0 1 6 {op "let pass = 1"}]}
} -result 1

test char-2.7 {seven steps are refused} -body {
    uctile::char::bisection knee level 0 1 7 {op "let pass = 1"}
} -returnCodes error -result {char: a search takes 1 to 6 steps, not '7'}

test char-2.8 {no steps are refused} -body {
    uctile::char::bisection knee level 0 1 0 {op "let pass = 1"}
} -returnCodes error -result {char: a search takes 1 to 6 steps, not '0'}

test char-2.9 {an empty bracket is refused} -body {
    uctile::char::bisection knee level 0.5 0.5 6 {op "let pass = 1"}
} -returnCodes error -result {char: the bracket of knee is empty}

test char-2.10 {an end that is no number is refused} -body {
    uctile::char::bisection knee level 0 1x 6 {op "let pass = 1"}
} -returnCodes error -result {char: the passing end of knee must be a finite decimal number, got "1x"}

test char-2.11 {an infinite end is refused} -body {
    uctile::char::bisection knee level Inf 1 6 {op "let pass = 1"}
} -returnCodes error -result {char: the failing end of knee must be a finite decimal number, got "Inf"}

test char-2.12 {an overflowing end is refused} -body {
    uctile::char::bisection knee level 0 1e400 6 {op "let pass = 1"}
} -returnCodes error -result {char: the passing end of knee must be a finite decimal number, got "1e400", which overflows to Inf}

test char-2.13 {a step count with a leading zero is refused} -body {
    uctile::char::bisection knee level 0 1 06 {op "let pass = 1"}
} -returnCodes error -result {char: the steps of knee must be a whole number of at least 0, got "06", whose leading zero Tcl reads as octal}

test char-2.14 {a fractional step count is refused} -body {
    uctile::char::bisection knee level 0 1 1.5 {op "let pass = 1"}
} -returnCodes error -result {char: the steps of knee must be a whole number of at least 0, got "1.5"}

puts "char.test: reading tables"
test char-3.1 {a 2x2 table is read in rows and scaled} -body {
    set output "cell_rise_0_0 = 1.1e-10\ncell_rise_0_1 = 2.2e-10\ncell_rise_1_0 = 3.3e-10\ncell_rise_1_1 = 4.4e-10"
    lmap row [uctile::char::read_table $output cell_rise 2 2 1e9] {
        lmap value $row {near $value 6}
    }
} -result {{0.11 0.22} {0.33 0.44}}

test char-3.2 {a table over one index is read as one row} -body {
    set output "pulse_high_0 = 1.1e-10\npulse_high_1 = 1.3e-10\npulse_high_2 = 1.8e-10"
    lmap row [uctile::char::read_table $output pulse_high 3 {} 1e9] {
        lmap value $row {near $value 6}
    }
} -result {{0.11 0.13 0.18}}

test char-3.3 {a missing entry fails} -body {
    uctile::char::read_table "cell_rise_0_0 = 1e-10\ncell_rise_0_1 = 2e-10\ncell_rise_1_0 = 3e-10" cell_rise 2 2 1e9
} -returnCodes error -result {ngspice: no value for cell_rise_1_1}

test char-3.4 {a garbled entry fails} -body {
    uctile::char::read_table "cell_rise_0_0 = 1e-10\ncell_rise_0_1 = 2e-10\ncell_rise_1_0 = abc\ncell_rise_1_1 = 4e-10" cell_rise 2 2 1e9
} -returnCodes error -result {ngspice: cell_rise_1_0 must be a finite decimal number, got "abc"}

test char-3.5 {an entry that overflows once scaled fails with its name} -body {
    uctile::char::read_table "cell_rise_0_0 = 1e-10\ncell_rise_0_1 = 1e300\ncell_rise_1_0 = 3e-10\ncell_rise_1_1 = 4e-10" cell_rise 2 2 1e9
} -returnCodes error -result {char: cell_rise_0_1 times 1e9 must be a finite decimal number, got "Inf"}

test char-3.6 {the largest entry that stays finite once scaled is read} -body {
    uctile::char::read_table "pulse_high_0 = 1e299\npulse_high_1 = 1e-10" pulse_high 2 {} 1e9
} -result {{1e+308 0.1}}

puts "char.test: energy and clock charge"
# 5 fC from VDD over 2 ns, less 0.1 uA of leakage for 2 ns, is 4.8 fC,
# so 5.76 fJ at 1.2 V
test char-4.1 {the energy of a window is its charge less the leakage, times VDD} -body {
    near [uctile::char::window_energy -5e-15 -1e-7 2e-9 1.2] 6
} -result 0.00576

test char-4.2 {charge given back to VDD is negative energy} -body {
    near [uctile::char::window_energy 1e-15 0 2e-9 1.2] 6
} -result -0.0012

# Quiet charges of 3.0, 3.2, 2.8 and 3.0 fC average 3 fC, so 2.5 fF at
# 1.2 V; the charge of a Q edge is not counted
test char-4.3 {the clock capacitance is the mean quiet charge over VDD} -body {
    near [uctile::char::clock_capacitance [dict create q_rise 10.0 quiet_rise_d1 3.0 \
        quiet_rise_d0 -3.2 quiet_fall_d1 -2.8 quiet_fall_d0 3.0] 1.2] 6
} -result 0.0025

test char-4.4 {a missing edge kind fails} -body {
    uctile::char::clock_capacitance [dict create quiet_rise_d1 3.0 quiet_rise_d0 3.2 quiet_fall_d1 2.8] 1.2
} -returnCodes error -match glob -result {*quiet_fall_d0*}

puts "char.test: deck limits"
# With D transitions up to 0.3 ns the D ramps are 0.5 ns long, so the one
# centred on 0.7 ns meets the one centred on 2.4 ns plus the bracket end
# when that end is -1.2 ns
foreach {name bracket} {5.1 {-1.201 0} 5.2 {0 -1.201}} {
    test char-$name "a hold bracket of $bracket runs the D edges into each other" -body {
        uctile::char::constraint_deck [dff_setup] hold rise {0.01 0.1 0.3} {0.01 0.06} $bracket
    } -returnCodes error -match glob -result {char: a hold bracket from * ns would run the edges of D into each other}
}

foreach {name bracket} {5.3 {-1.199 0} 5.4 {0 -1.199}} {
    test char-$name "a hold bracket of $bracket is taken" -body {
        set deck [uctile::char::constraint_deck [dff_setup] hold rise {0.01 0.1 0.3} {0.01 0.06} $bracket]
        string match "* hold of D rising on uctile_dff*echo \"hold_rise_1_2 = \$hi\"*" $deck
    } -result 1
}

test char-5.5 {an unknown constraint kind fails} -body {
    uctile::char::constraint_deck [dff_setup] recovery rise {0.01} {0.01} {0 0.64}
} -returnCodes error -result {char: a constraint is setup or hold of a rise or fall, not recovery rise}

test char-5.6 {an unknown constraint edge fails} -body {
    uctile::char::constraint_deck [dff_setup] setup both {0.01} {0.01} {0 0.64}
} -returnCodes error -result {char: a constraint is setup or hold of a rise or fall, not setup both}

test char-5.7 {an unknown pulse level fails} -body {
    uctile::char::pulse_deck [dff_setup] middle {0.01} {0 0.64}
} -returnCodes error -result {char: a pulse is high or low, not 'middle'}

puts "char.test: push-out search on a fake cell"
# The fake cell's Q rises 0.2 ns after CKP's edge at 2.4 ns, later by the
# time by which D comes later than 0.305 ns before the edge, and never
# when D comes later than 0.1 ns before the edge. With the reference at
# 0.2 ns, CK to Q reaches 1.1 times it at a setup of 0.285 ns.
proc fake_setup {name switches} {
    set folder [file join $::scratch fake_$name]
    file mkdir $folder
    set level [expr {$switches ? "{tc >= 0.1n ? 1.2 : 0}" : 0}]
    set netlist [file join $folder fake.spice]
    set channel [open $netlist w]
    puts $channel ".subckt fake D CKP CKN Q VDD VSS"
    puts $channel "Vq q vss pwl(0 0 {2.6n+max(0,0.305n-tc)-5p} 0 {2.6n+max(0,0.305n-tc)+5p} $level)"
    puts $channel ".ends fake"
    close $channel
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* no models"
    close $channel
    dict create header $header netlist $netlist cell fake order {D CKP CKN Q VDD VSS} vdd 1.2 folder $folder
}

# Run the reference, then the probe at each data time, printing pass
proc fake_probe {name switches times} {
    set setup [fake_setup $name $switches]
    set deck [uctile::char::constraint_deck $setup setup rise {0.01} {0.01} {0 0.64}]
    set head [lrange [split $deck \n] 0 [lsearch [split $deck \n] .control]]
    set lines [concat $head [uctile::char::pushout_reference $name 1.2 1.2 1.7e-9]]
    set names {}
    foreach time $times {
        set label [string map {. _ - m} pass_$time]
        lappend lines "alterparam tc = ${time}n" reset {*}[uctile::char::pushout_probe 1.2 1.2] \
            "echo \"$label = \$&pass\""
        lappend names $label
    }
    lappend lines .endc .end
    set output [uctile::ngspice::run [dict get $setup folder] probe [join $lines \n]]
    lmap {name value} [uctile::ngspice::measures $output $names] {expr {int($value)}}
}

test char-10.1 {CK to Q at 1.095 times the reference passes and at 1.105 times it fails} -body {
    fake_probe limit 1 {0.286 0.284}
} -result {1 0}

test char-10.2 {a point where Q never switches is the failing side, with no error} -body {
    fake_probe never 1 {0.05 0.5}
} -result {0 1}

test char-10.3 {a reference in which Q never switches fails the search} -body {
    fake_probe missing 0 {0.5}
} -returnCodes error -match glob -result {*reported 'Error: Q does not switch in the reference run of missing'*}

test char-10.4 {the search ends on the passing side within one step of the push-out point} -body {
    set setup [fake_setup search 1]
    set deck [uctile::char::constraint_deck $setup setup rise {0.01} {0.01} {0 0.64}]
    set output [uctile::ngspice::run [dict get $setup folder] setup $deck]
    set values [uctile::ngspice::measures $output {reference_setup_rise_0_0 setup_rise_0_0}]
    set found [expr {[dict get $values setup_rise_0_0] * 1e9}]
    puts "char.test: fake reference [dict get $values reference_setup_rise_0_0] s, push-out setup found $found ns against 0.285 ns"
    expr {$found >= 0.285 && $found - 0.285 <= 0.01}
} -result 1

test char-10.5 {a bracket that reaches the settled reference is refused} -body {
    uctile::char::constraint_deck [dff_setup] setup rise {0.01} {0.01} {0 1.7}
} -returnCodes error -result {char: a setup bracket up to 1.7 ns reaches the settled reference at 1.7 ns}

# The written setup and hold of the slice at typ, at the first CKP and D
# transitions, are simulated again: each must pass the push-out probe,
# and one search step to the failing side must not
proc library_constraint {kind edge} {
    set library [uctile::specify::read_liberty [read_text $::library_path]]
    set pin [uctile::specify::pin [uctile::specify::cell $library uctile_dff] D]
    set timing [uctile::specify::timing $pin CKP ${kind}_rising]
    set table [uctile::specify::table $library $timing ${edge}_constraint]
    lindex [dict get $table values] 0 0
}

foreach {name kind edge} {10.6 setup rise 10.7 setup fall 10.8 hold rise 10.9 hold fall} {
    test char-$name "the written $kind of D ${edge}ing at typ is a push-out point" -body {
        set setup [dff_setup]
        lassign [dict get $uctile::char::brackets $corner $kind] fail passing
        set step [expr {abs($passing - $fail) / 64.0}]
        set written [library_constraint $kind $edge]
        set short [expr {$written - $step}]
        set vdd $::vdd
        set new [expr {$edge eq "rise" ? $vdd : 0}]
        set stored [expr {$kind eq "setup" ? $new : $vdd - $new}]
        set deck [uctile::char::constraint_deck $setup $kind $edge {0.01} {0.01} [list $fail $passing]]
        set lines [split $deck \n]
        set lines [lrange $lines 0 [lsearch $lines .control]]
        lappend lines {*}[uctile::char::pushout_reference point $stored $vdd \
            [expr {[dict get $uctile::char::settled_ns $kind] * 1e-9}]]
        foreach {label time} [list written $written short $short] {
            lappend lines "alterparam tc = ${time}n" reset {*}[uctile::char::pushout_probe $stored $vdd] \
                "echo \"pass_$label = \$&pass\"" "echo \"ckq_$label = \$&ckq\""
        }
        lappend lines .endc .end
        set output [uctile::ngspice::run [file join $::scratch pushout_${kind}_$edge] point [join $lines \n]]
        set values [uctile::ngspice::measures $output {reference_point pass_written pass_short}]
        puts [format "char.test: %s %s written %.3f ns, CK to Q reference %.1f ps; passes %d there and %d at %.3f ns" \
            $kind $edge $written [expr {[dict get $values reference_point] * 1e12}] \
            [expr {int([dict get $values pass_written])}] [expr {int([dict get $values pass_short])}] $short]
        list [expr {int([dict get $values pass_written])}] [expr {int([dict get $values pass_short])}]
    } -result {1 0}
}

puts "char.test: energy of D's edges"
proc input_text {rows {skip {}}} {
    set lines {}
    foreach state {low high} {
        foreach edge {rise fall} {
            for {set row 0} {$row < $rows} {incr row} {
                set supply [expr {$edge eq "rise" ? -5e-15 : -8e-15}]
                if {$state eq "high"} {
                    set supply [expr {$supply / 10}]
                }
                foreach {kind value} [list supply $supply leak -2e-9] {
                    set name ${kind}_d_${edge}_${state}_$row
                    if {$name ne $skip} {
                        lappend lines "$name = $value"
                    }
                }
            }
        }
    }
    join $lines \n
}

test char-11.1 {each D group is the supply energy of its windows less leakage} -body {
    set groups [uctile::char::input_power [input_text 2] {0.01 0.1} 1.2]
    lmap group $groups {
        list [dict get $group when] [lmap value [dict get $group tables rise_power values] {format %.4g $value}] \
            [lmap value [dict get $group tables fall_power values] {format %.4g $value}]
    }
} -result {{!CKP {0.005998 0.005998} {0.009598 0.009598}} {CKP {0.0005976 0.0005976} {0.0009576 0.0009576}}}

test char-11.2 {a missing window fails} -body {
    uctile::char::input_power [input_text 2 leak_d_fall_high_1] {0.01 0.1} 1.2
} -returnCodes error -result {ngspice: no value for leak_d_fall_high_1}

test char-11.3 {a garbled window fails} -body {
    uctile::char::input_power [string map {"supply_d_rise_low_0 = -5e-15" "supply_d_rise_low_0 = -5e-15x"} [input_text 2]] {0.01 0.1} 1.2
} -returnCodes error -match glob -result {ngspice: supply_d_rise_low_0 must be a finite decimal number*}

test char-11.4 {every D window lies between two clock edges} -body {
    set deck [uctile::char::input_deck [dff_setup] 0.05 {0.01 0.1 0.3}]
    set inside {}
    foreach {-> kind from to} [regexp -all -inline {meas tran supply_d_\w+?_(high|low)_\d+ integ i\(vvdd\) from=(\S+)n to=(\S+)n} $deck] {
        lappend inside [expr {$kind eq "high" ? $from > 0.2 + 0.05 && $to < 4.2 - 0.05 : $from > 4.2 + 0.05 && $to < 7.6}]
    }
    list [llength $inside] [lsort -unique $inside]
} -result {12 1}

test char-11.5 {a fourth D transition is refused} -body {
    uctile::char::input_deck [dff_setup] 0.05 {0.01 0.1 0.3 0.5}
} -returnCodes error -result {char: the D transition index has 4 points, more than 3}

puts "char.test: pin capacitance of D against a hand calculation"
# Read a parameter of the kit's PSP card of a device at tt with
# pre_layout 0. The card names the oxide thicknesses toxo and toxovo, and
# a corner factor in a value is taken from section mos_tt.
proc kit_parameter {card corners model name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set psp "[string map {sg13_ sg13g2_} $model]_psp"
    if {![regexp -indices -- "\\.model\\s+$psp\\s" $card found]} {
        error "kit: no card $psp"
    }
    set card [string range $card [lindex $found 1] end]
    if {[regexp -indices -- {\n\.model\s} $card found]} {
        set card [string range $card 0 [lindex $found 0]]
    }
    if {[regexp -- "\\m$name\\s*=\\s*'($number)\\s*-\\(\\(1-pre_layout\\)\\*($number)\\s*\\)\\s*'" $card -> value shrink]} {
        return [expr {$value - $shrink}]
    }
    if {[regexp -- "\\m$name\\s*=\\s*'($number)\\*(\\w+)'" $card -> value factor]} {
        if {![regexp -- {\.LIB mos_tt\n(.*?)\.ENDL mos_tt} $corners -> section]
                || ![regexp -- "\\.param\\s+$factor\\s*=\\s*($number)\\s" $section -> scale]} {
            error "kit: no factor $factor at tt"
        }
        return [expr {$value * $scale}]
    }
    if {[regexp -- "\\m$name\\s*=\\s*($number)\\s" $card -> value]} {
        return $value
    }
    error "kit: $psp has no readable $name"
}

proc kit {} {
    set card [read_text [file join $::models sg13g2_moslv_parm.lib]]
    set corners [read_text [file join $::models cornerMOSlv.lib]]
    set kit [dict create]
    foreach model {sg13_lv_nmos sg13_lv_pmos} {
        foreach name {toxo toxovo lov cjorbot cjorsti cjorgat} {
            dict set kit $model $name [kit_parameter $card $corners $model $name]
        }
    }
    return $kit
}

# Sum the gate of one device (fF): the channel over the drawn area, and
# the overlap on both sides with the drain side twice because it swings
# against the gate
proc gate_capacitance {device kit} {
    set oxide [expr {3.9 * 8.854e-12}]
    dict with kit [dict get $device model] {}
    set width [expr {[dict get $device w] * 1e-6}]
    set length [expr {[dict get $device l] * 1e-6}]
    set channel [expr {$oxide / $toxo * $width * $length}]
    set overlap [expr {3 * $oxide * $lov / $toxovo * $width}]
    expr {($channel + $overlap) * 1e15}
}

# Sum the junction of one drain or source (fF) at zero bias: bottom over
# AD, STI edge over PD less the gate edge, and gate edge over W
proc junction_capacitance {device area perimeter kit} {
    dict with kit [dict get $device model] {}
    set width [dict get $device w]
    expr {($cjorbot * $area * 1e-12 + $cjorsti * ($perimeter - $width) * 1e-6
        + $cjorgat * $width * 1e-6) * 1e15}
}

# Sum the capacitance of a net (fF) from its gates, junctions and
# extracted capacitors. Every capacitor on the net counts once at its value, also
# one to a net that swings with it or against it.
proc net_capacitance {net devices capacitors kit} {
    set gates 0.0
    set junctions 0.0
    foreach device $devices {
        if {[uctile::extraction::on_net [dict get $device g] $net]} {
            set gates [expr {$gates + [gate_capacitance $device $kit]}]
        }
        foreach {terminal area perimeter} {d ad pd s as ps} {
            if {[uctile::extraction::on_net [dict get $device $terminal] $net]} {
                set junctions [expr {$junctions + [junction_capacitance $device \
                    [dict get $device $area] [dict get $device $perimeter] $kit]}]
            }
        }
    }
    set wires 0.0
    foreach capacitor $capacitors {
        if {[uctile::extraction::on_net [dict get $capacitor a] $net]
                || [uctile::extraction::on_net [dict get $capacitor b] $net]} {
            set wires [expr {$wires + [dict get $capacitor fF]}]
        }
    }
    dict create gates $gates junctions $junctions wires $wires \
        total [expr {$gates + $junctions + $wires}]
}

test char-6.1 {a card without the parameter fails} -body {
    kit_parameter ".model sg13g2_lv_nmos_psp psp103va type = +1\n+ toxo = 2e-09\n" "" sg13_lv_nmos lov
} -returnCodes error -result {kit: sg13g2_lv_nmos_psp has no readable lov}

test char-6.2 {a garbled parameter fails} -body {
    kit_parameter ".model sg13g2_lv_nmos_psp psp103va type = +1\n+ lov = 'abc' toxo = 2e-09\n" "" sg13_lv_nmos lov
} -returnCodes error -result {kit: sg13g2_lv_nmos_psp has no readable lov}

test char-6.3 {a corner factor missing at tt fails} -body {
    kit_parameter ".model sg13g2_lv_nmos_psp psp103va\n+ toxo = '2e-09*sg13g2_lv_nmos_toxo'\n" \
        ".LIB mos_tt\n.ENDL mos_tt" sg13_lv_nmos toxo
} -returnCodes error -result {kit: no factor sg13g2_lv_nmos_toxo at tt}

test char-6.4 {the simulated pin capacitance of D is within 0.75 to 1.33 of the hand figure} -body {
    set setup [dff_setup]
    set output [uctile::ngspice::run [dict get $setup folder] input [uctile::char::input_deck $setup 0.05 {0.01}]]
    set names {d_rise_high d_fall_high d_rise_low d_fall_low}
    set charges [uctile::ngspice::measures $output $names]
    set sum 0.0
    foreach name $names {
        set sum [expr {$sum + abs([dict get $charges $name])}]
    }
    set simulated [expr {$sum / 4 / $::vdd * 1e15}]
    set hand [net_capacitance D [uctile::extraction::read_netlist $::netlist_path] \
        [dict get [uctile::extraction::read_parasitics $::netlist_path] capacitors] [kit]]
    puts [format "char.test: C(D) simulated %.3f fF, hand calculation %.3f fF (gates %.3f, junctions %.3f, wires %.3f), ratio %.2f" \
        $simulated [dict get $hand total] [dict get $hand gates] [dict get $hand junctions] \
        [dict get $hand wires] [expr {$simulated / [dict get $hand total]}]]
    set ratio [expr {$simulated / [dict get $hand total]}]
    expr {$ratio >= 0.75 && $ratio <= 1.33}
} -result 1

puts "char.test: energy of a Q event against a hand calculation"
# Run the delay deck at its first point and read every inner net before
# and after the two capture edges. Ngspice prints the names in lower case. A net swings when it starts within
# 10 % of one rail and ends within 10 % of the other on both captures.
proc swinging_nets {} {
    if {[info exists ::swinging]} {
        return $::swinging
    }
    set setup [dff_setup]
    set devices [uctile::extraction::read_netlist $::netlist_path]
    set nets {}
    foreach device $devices {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {$net ni {D CKP CKN VDD VSS} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set probes {}
    set names {}
    foreach {kind start end} [uctile::char::edge_windows] {
        if {$kind ni {q_rise q_fall}} {
            continue
        }
        foreach net $nets {
            set node [expr {$net eq "Q" ? "v(q)" : "v(xdut.[string tolower $net])"}]
            foreach {when time} [list before $start after $end] {
                set name [string tolower ${net}_${kind}_$when]
                lappend probes "meas tran $name find $node at=[expr {$time - 0.1}]n"
                lappend names $name
            }
        }
    }
    set deck [uctile::char::delay_deck $setup {0.01} {0.0005}]
    set deck [string map [list \n.endc "\n[join $probes \n]\n.endc"] $deck]
    set values [uctile::ngspice::measures [uctile::ngspice::run [dict get $setup folder] swing $deck] $names]
    set band [expr {0.1 * $::vdd}]
    set ::swinging {}
    foreach net $nets {
        set full 1
        foreach kind {q_rise q_fall} {
            set before [dict get $values [string tolower ${net}_${kind}_before]]
            set after [dict get $values [string tolower ${net}_${kind}_after]]
            if {!((abs($before) < $band && abs($after - $::vdd) < $band)
                    || (abs($before - $::vdd) < $band && abs($after) < $band))} {
                set full 0
            }
        }
        if {$full} {
            lappend ::swinging $net
        }
    }
    return $::swinging
}

proc library_cell {} {
    set library [uctile::specify::read_liberty [read_text $::library_path]]
    list $library [uctile::specify::cell $library uctile_dff]
}

# Add the first rise and fall power of a pin's one internal_power group (pJ)
proc power_at_first {library pin} {
    set groups [uctile::specify::groups $pin internal_power]
    if {[llength $groups] != 1} {
        error "[llength $groups] internal_power groups"
    }
    set sum 0.0
    foreach name {rise_power fall_power} {
        set values [dict get [uctile::specify::table $library [lindex $groups 0] $name] values]
        set sum [expr {$sum + [lindex [concat {*}$values] 0]}]
    }
    return $sum
}

test char-7.1 {a capture swings the slave, its complement and Q, and no other net} -body {
    lsort [swinging_nets]
} -result {Q s sb}

# The Liberty's Q energy at the first CKP transition and load is set
# beside VDD^2 times the capacitance of the nets that swing, each charged
# once from VDD over the rise and fall. The band of 0.6 to 1.6 leaves room
# for zero-bias junctions and short-circuit current and still catches a
# factor of 2.
test char-7.2 {the Q energy in the Liberty is within 0.6 to 1.6 of the hand figure} -body {
    lassign [library_cell] library cell
    set written [power_at_first $library [uctile::specify::pin $cell Q]]
    set devices [uctile::extraction::read_netlist $::netlist_path]
    set capacitors [dict get [uctile::extraction::read_parasitics $::netlist_path] capacitors]
    set kit [kit]
    set total 0.0
    set parts {}
    foreach net [swinging_nets] {
        set capacitance [dict get [net_capacitance $net $devices $capacitors $kit] total]
        set total [expr {$total + $capacitance}]
        lappend parts [format "%s %.3f" $net $capacitance]
    }
    set hand [expr {$::vdd * $::vdd * $total * 1e-3}]
    set ratio [expr {$written / $hand}]
    puts [format "char.test: Q rise plus fall energy written %.5f pJ, hand calculation %.5f pJ from %.3f fF (%s), ratio %.2f" \
        $written $hand $total [join $parts {, }] $ratio]
    expr {$ratio >= 0.6 && $ratio <= 1.6}
} -result 1

# In a quiet cycle the clock edges move no net from VDD, so the energy of
# the clock is its pin charge, which the clock source delivers
test char-7.3 {the CKP energy in the Liberty is under 5 % of C(CKP) VDD^2} -body {
    lassign [library_cell] library cell
    set pin [uctile::specify::pin $cell CKP]
    set written [power_at_first $library $pin]
    set charge [expr {[uctile::specify::attribute $pin capacitance] * $::vdd * $::vdd}]
    puts [format "char.test: CKP rise plus fall energy written %.6f pJ, C(CKP) VDD^2 %.5f pJ" $written $charge]
    expr {abs($written) < 0.05 * $charge}
} -result 1


puts "char.test: energy of D against a hand calculation"
# Run the input deck at its first energy point and read every inner net
# before and after the D edges with the master open. A net swings when it
# starts within 10 % of one rail and ends within 10 % of the other on both
# edges.
proc swinging_on_d {} {
    if {[info exists ::swinging_d]} {
        return $::swinging_d
    }
    set setup [dff_setup]
    set nets {}
    foreach device [uctile::extraction::read_netlist $::netlist_path] {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {$net ni {D CKP CKN VDD VSS} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set probes {}
    set names {}
    foreach {kind time} {rise 5.0 fall 6.5} {
        foreach net $nets {
            set node [expr {$net eq "Q" ? "v(q)" : "v(xdut.[string tolower $net])"}]
            foreach {when at} [list before [expr {$time - 0.1}] after [expr {$time + 0.9}]] {
                set name [string tolower ${net}_${kind}_$when]
                lappend probes "meas tran $name find $node at=${at}n"
                lappend names $name
            }
        }
    }
    set deck [uctile::char::input_deck $setup 0.01 {0.01}]
    set deck [string map [list \n.endc "\n[join $probes \n]\n.endc"] $deck]
    set values [uctile::ngspice::measures [uctile::ngspice::run [dict get $setup folder] swing_d $deck] $names]
    set band [expr {0.1 * $::vdd}]
    set ::swinging_d {}
    foreach net $nets {
        set full 1
        foreach kind {rise fall} {
            set before [dict get $values [string tolower ${net}_${kind}_before]]
            set after [dict get $values [string tolower ${net}_${kind}_after]]
            if {!((abs($before) < $band && abs($after - $::vdd) < $band)
                    || (abs($before - $::vdd) < $band && abs($after) < $band))} {
                set full 0
            }
        }
        if {$full} {
            lappend ::swinging_d $net
        }
    }
    return $::swinging_d
}

# First rise plus fall energy of the D group with the given when (pJ)
proc d_energy {when} {
    lassign [library_cell] library cell
    set found {}
    foreach group [uctile::specify::groups [uctile::specify::pin $cell D] internal_power] {
        if {[uctile::specify::attribute $group when] eq $when} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] internal_power groups of D when $when"
    }
    set sum 0.0
    foreach name {rise_power fall_power} {
        set values [dict get [uctile::specify::table $library [lindex $found 0] $name] values]
        set sum [expr {$sum + [lindex [concat {*}$values] 0]}]
    }
    return $sum
}

test char-12.1 {D moving with the master open swings its complement, the master and its complement, and no other net} -body {
    lsort [swinging_on_d]
} -result {dn m mb}

# The Liberty's D energy with the master open is set beside VDD^2 times
# the capacitance of the nets that swing, each charged once from VDD over
# the rise and fall, with the same band as the Q energy
test char-12.2 {the D energy with the master open is within 0.6 to 1.6 of the hand figure} -body {
    set written [d_energy "!CKP"]
    set devices [uctile::extraction::read_netlist $::netlist_path]
    set capacitors [dict get [uctile::extraction::read_parasitics $::netlist_path] capacitors]
    set kit [kit]
    set total 0.0
    set parts {}
    foreach net [swinging_on_d] {
        set capacitance [dict get [net_capacitance $net $devices $capacitors $kit] total]
        set total [expr {$total + $capacitance}]
        lappend parts [format "%s %.3f" $net $capacitance]
    }
    set hand [expr {$::vdd * $::vdd * $total * 1e-3}]
    set ratio [expr {$written / $hand}]
    puts [format "char.test: D rise plus fall energy with the master open written %.5f pJ, hand calculation %.5f pJ from %.3f fF (%s), ratio %.2f" \
        $written $hand $total [join $parts {, }] $ratio]
    expr {$ratio >= 0.6 && $ratio <= 1.6}
} -result 1

# With the master shut only DN and the inner nodes of the master's input
# stack move, so the open state must cost more
test char-12.3 {the D energy with the master open exceeds that with it shut} -body {
    set open [d_energy "!CKP"]
    set shut [d_energy "CKP"]
    puts [format "char.test: D rise plus fall energy %.5f pJ with the master open, %.5f pJ shut" $open $shut]
    expr {$open > $shut}
} -result 1

puts "char.test: the clock driver's decks and figures"
test char-8.1 {a driver table of six CK points is refused} -body {
    uctile::char::driver_deck {vdd 1.2} {0.01 0.03 0.1 0.2 0.3 0.4} {0.002 0.006}
} -returnCodes error -result {char: the CK transition index has 6 points, more than 5}

test char-8.2 {a driver table of five CK and five load points is written} -body {
    set deck [uctile::char::driver_deck {header h.spice netlist n.spice cell drv order {CK CKP CKN VDD VSS} vdd 1.2} \
        {0.01 0.03 0.1 0.2 0.3} {0.002 0.006 0.012 0.024 0.048}]
    list [regexp -all {\ntran } $deck] [regexp {Cckp ckp 0 \{cl\}} $deck] [regexp {Cload} $deck]
} -result {25 1 0}

test char-8.3 {a driver whose CKP does not follow CK in a leakage state fails} -body {
    set leakage "leak_ck0 = -1e-10\nckp_ck0 = 0\nleak_ck1 = -2e-10\nckp_ck1 = 0.3"
    set rows {}
    foreach row {0 1 2 3 4} {
        foreach column {0 1 2 3 4} {
            foreach name {ckp_cell_rise ckp_cell_fall ckp_rise_transition ckp_fall_transition
                    ckn_cell_rise ckn_cell_fall ckn_rise_transition ckn_fall_transition} {
                lappend rows "${name}_${row}_$column = 1e-10"
            }
            foreach edge {rise fall} {
                lappend rows "supply_${edge}_${row}_$column = -1e-14" "leak_${edge}_${row}_$column = -1e-10" \
                    "ck_${edge}_${row}_$column = -3e-15"
            }
        }
    }
    uctile::char::driver_cell drv [dict create delay [join $rows \n] leakage $leakage] 1.2
} -returnCodes error -result {char: CKP of drv does not follow CK at 1}

puts "char.test: refused runs leave build/char as it was"
# Copy the scripts to a scratch root whose build/char holds a sentinel and
# an old run folder, dated in the past so that a rewrite shows. With
# inputs, the root also holds the netlist and abstract of every cell, so
# that only the check under test can stop the run.
proc scratch_root {name {inputs 0}} {
    set top [file join $::scratch $name]
    file delete -force $top
    file mkdir $top
    foreach folder {char benches magic study} {
        file copy [file join $::root $folder] [file join $top $folder]
    }
    if {$inputs} {
        file mkdir [file join $top build extracted] [file join $top build lef]
        dict for {cell kind} $::uctile::char::cells {
            file copy [file join $::root build extracted $cell.spice] [file join $top build extracted]
            file copy [file join $::root build lef $cell.lef] [file join $top build lef]
        }
    }
    set run [file join $top build char typ_1p20V_25C uctile_dff]
    file mkdir $run
    foreach {path text} [list [file join $top build char sentinel.txt] "kept\n" \
            [file join $run header.spice] "* kept\n" [file join $run delay.spice] "* kept deck\n"] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        file mtime $path 1000000000
    }
    return $top
}

# Every file and folder under a folder, with size, date and text
proc listing {folder} {
    set entries {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        if {[file tail $path] in {. ..}} {
            continue
        }
        set name [string range $path [string length $folder] end]
        if {[file isdirectory $path]} {
            lappend entries [list $name folder [file mtime $path]]
            foreach entry [listing $path] {
                lappend entries [list $name[lindex $entry 0] {*}[lrange $entry 1 end]]
            }
        } else {
            lappend entries [list $name [file size $path] [file mtime $path] [read_text $path]]
        }
    }
    lsort -index 0 $entries
}

# Run char.tcl in a scratch root and return its exit status and what it printed
proc run_char {top environment args} {
    set status [catch {
        exec env {*}$environment [info nameofexecutable] [file join $top char char.tcl] {*}$args 2>@1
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

# Refuse a run, and give its status, message, and whether build is untouched
proc refused {name environment args} {
    set top [scratch_root $name 1]
    set before [listing [file join $top build]]
    lassign [run_char $top $environment {*}$args] code output
    set after [listing [file join $top build]]
    list $code $output [expr {$before eq $after}] [expr {[llength $before] > 0}]
}

set usage {usage: tclsh char/char.tcl ?--corner NAME ...? ?--jobs N?}
set corner_list {typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C}
foreach {name arguments message} [list \
    jobs_word {--jobs abc} {char: --jobs must be a whole number of at least 1, got "abc"} \
    jobs_zero {--jobs 0} {char: --jobs must be a whole number of at least 1, got "0"} \
    jobs_negative {--jobs -1} {char: --jobs must be a whole number of at least 1, got "-1"} \
    jobs_fraction {--jobs 1.5} {char: --jobs must be a whole number of at least 1, got "1.5"} \
    jobs_octal {--jobs 010} {char: --jobs must be a whole number of at least 1, got "010", whose leading zero Tcl reads as octal} \
    jobs_hex {--jobs 0x2} {char: --jobs must be a whole number of at least 1, got "0x2"} \
    jobs_empty {--jobs {}} {char: --jobs must be a whole number of at least 1, got ""} \
    jobs_after_corner {--corner typ_1p20V_25C --jobs abc} {char: --jobs must be a whole number of at least 1, got "abc"} \
    jobs_twice {--jobs 1 --jobs 2} {char: --jobs is given twice} \
    jobs_alone {--jobs} "char: --jobs needs a value\n$usage" \
    corner_unknown {--corner nocorner} "char: unknown corner 'nocorner', expected one of $corner_list" \
    corner_twice {--corner typ_1p20V_25C --corner typ_1p20V_25C} {char: corner typ_1p20V_25C is given twice} \
    corner_alone {--jobs 1 --corner} "char: --corner needs a value\n$usage" \
    option_unknown {--speed 2} $usage \
    word_alone {typ_1p20V_25C} $usage \
] {
    test char-9.$name "refused: [list tclsh char/char.tcl {*}$arguments]" -body {
        refused $name {} {*}$arguments
    } -result [list 1 $message 1 1]
}

# Inputs are read after the options; each case passes one worker and one
# corner so that a check that let it through would start few runs
test char-9.kit {a kit that is not there is refused} -body {
    refused kit [list PDK_ROOT=[file join $scratch nokit]] --jobs 1 --corner typ_1p20V_25C
} -match glob -result [list 1 "char: cannot read the kit file [file join $scratch nokit ihp-sg13g2 libs.tech ngspice .spiceinit]: *" 1 1]

test char-9.no_netlist {a missing netlist is refused} -setup {
    set top [scratch_root no_netlist]
} -body {
    set before [listing [file join $top build]]
    lassign [run_char $top {} --jobs 1 --corner typ_1p20V_25C] code output
    list $code $output [expr {$before eq [listing [file join $top build]]}]
} -match glob -result [list 1 "char: no extracted netlist of uctile_dff *" 1]

# Before, the first cell's run folders were deleted before the second
# cell's netlist was found missing
test char-9.second_netlist {a netlist missing after the first cell's is refused} -setup {
    set top [scratch_root second_netlist]
    file mkdir [file join $top build extracted] [file join $top build lef]
    file copy $netlist_path [file join $top build extracted]
    file copy [file join $root build lef uctile_dff.lef] [file join $top build lef]
} -body {
    set before [listing [file join $top build]]
    lassign [run_char $top {} --jobs 1 --corner typ_1p20V_25C] code output
    list $code $output [expr {$before eq [listing [file join $top build]]}]
} -match glob -result {1 {char: no extracted netlist of uctile_ckdrv_finger_x1 *} 1}

# Before, a missing abstract failed only after every run
test char-9.no_abstract {a missing abstract is refused before a run} -setup {
    set top [scratch_root no_abstract 1]
    file delete [file join $top build lef uctile_dff.lef]
} -body {
    set before [listing [file join $top build]]
    lassign [run_char $top {} --jobs 1 --corner typ_1p20V_25C] code output
    list $code $output [expr {$before eq [listing [file join $top build]]}]
} -match glob -result [list 1 "char: cannot read the abstract of uctile_dff: *" 1]

test char-9.garbled_abstract {an abstract whose SIZE overflows is refused before a run} -setup {
    set top [scratch_root garbled_abstract 1]
    set channel [open [file join $top build lef uctile_dff.lef] w]
    puts $channel "MACRO uctile_dff\n  SIZE 2.4 BY 1e400 ;\nEND uctile_dff"
    close $channel
} -body {
    set before [listing [file join $top build]]
    lassign [run_char $top {} --jobs 1 --corner typ_1p20V_25C] code output
    list $code $output [expr {$before eq [listing [file join $top build]]}]
} -result {1 {lef: MACRO uctile_dff SIZE height must be a finite decimal number, got "1e400", which overflows to Inf} 1}

test char-9.listing {the listing sees a changed date} -setup {
    set top [scratch_root listing]
} -body {
    set before [listing [file join $top build]]
    file mtime [file join $top build char sentinel.txt] 1000000001
    expr {$before eq [listing [file join $top build]]}
} -result 0

cleanupTests
