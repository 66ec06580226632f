# Clock-edge bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clock_edge.tcl]

set cases [file join $root tests cases clock_edge]
set scratch [makeDirectory clock_edge_scratch]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Fake probes: each result holds up to its own threshold, or in bands
proc thresholds {limits edges wanted} {
    incr ::calls
    incr ::probed [llength $edges]
    foreach indices $wanted {
        incr ::asked [llength $indices]
    }
    lmap edge $edges {
        lmap limit $limits {expr {$edge <= $limit}}
    }
}

proc bands {bands edges wanted} {
    incr ::calls
    lmap edge $edges {
        set held 0
        foreach {low high} $bands {
            if {$edge >= $low && $edge <= $high} {
                set held 1
            }
        }
        list $held
    }
}

proc search {limits {fastest 10} {top 600}} {
    set ::calls 0
    set ::probed 0
    set ::asked 0
    uctile::clock_edge::search [list thresholds $limits] [llength $limits] $fastest $top
}

proc brief {result} {
    list [dict get $result result] [dict get $result edge_ps] [dict get $result fails_ps]
}

puts "clock_edge.test: the search with fake probes"
test clock_edge-1.1 {a threshold inside the range is bracketed to 1 ps, the holding edge at or below it} -body {
    set found [lindex [search 137.3] 0]
    set edge [dict get $found edge_ps]
    set fails [dict get $found fails_ps]
    list [dict get $found result] [expr {$edge <= 137.3 && $fails > 137.3 && $fails - $edge <= 1}]
} -result {found 1}

test clock_edge-1.2 {the range is scanned in one call of 17 edges from the fastest to the top} -body {
    search 10000
    list $::calls $::probed
} -result {1 17}

test clock_edge-1.3 {a result holding at the top is at least the top, and one just short of it is found} -body {
    list [brief [lindex [search 600] 0]] [dict get [lindex [search 599.5] 0] result]
} -result {{at_least 600.0 {}} found}

test clock_edge-1.4 {a result holding at the fastest edge alone is found there, and one failing there fails} -body {
    list [lrange [brief [lindex [search 10] 0]] 0 1] [brief [lindex [search 9.99] 0]] [dict get [lindex [search 9.99] 0] steps]
} -result {{found 10.0} {fails 0 10.0} 17}

test clock_edge-1.5 {a result that holds again past its first failure keeps the bracket of that failure} -body {
    set found [lindex [uctile::clock_edge::search {bands {10 100 400 600}} 1 10 600] 0]
    list [dict get $found result] [expr {[dict get $found edge_ps] <= 100 && [dict get $found fails_ps] > 100
        && [dict get $found fails_ps] - [dict get $found edge_ps] <= 1}]
} -result {found 1}

test clock_edge-1.6 {results failing at different edges are each bracketed, the later first and the earlier first} -body {
    lmap limits {{420.5 137.3} {137.3 420.5}} {
        lmap found [search $limits] limit $limits {
            expr {[dict get $found edge_ps] <= $limit && [dict get $found fails_ps] - [dict get $found edge_ps] <= 1}
        }
    }
} -result {{1 1} {1 1}}

test clock_edge-1.7 {the brackets are bisected together, so two results take no more calls than one} -body {
    search 137.3
    set one $::calls
    search {137.3 420.5}
    expr {$::calls == $one}
} -result 1

test clock_edge-1.8 {results sharing a threshold share every probe} -body {
    search 137.3
    set one $::probed
    search {137.3 137.3 137.3}
    expr {$::probed == $one}
} -result 1

test clock_edge-1.9 {a result failing at the fastest edge and one at least the top are reported beside a found one} -body {
    lmap found [search {5 600 300.2}] {lindex [brief $found] 0}
} -result {fails at_least found}

test clock_edge-1.10 {a probe that gives garbage, too few results or too few edges fails} -body {
    lmap {count probe} {
        1 {apply {{edges wanted} {lmap edge $edges {list yes}}}}
        2 {apply {{edges wanted} {lmap edge $edges {list 1}}}}
        1 {apply {{edges wanted} {list 1}}}
        1 {apply {{edges wanted} {lmap edge $edges {list -}}}}
    } {
        list [catch {uctile::clock_edge::search $probe $count 10 600} message] \
            [string match "clock_edge: probe at 10.0, 46.875, *, 563.125, 600.0 ps gave '*', not one list of $count entries an edge, each 0 or 1 where it is wanted" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test clock_edge-1.13 {the bisection asks only for the results whose bracket holds its edge, and takes - for the others} -body {
    set found [uctile::clock_edge::search {apply {{edges wanted} {
        lmap edge $edges indices $wanted {
            lmap copy {0 1} limit {137.3 10000} {
                expr {$copy in $indices ? $edge <= $limit : "-"}
            }
        }
    }}} 2 10 600]
    lmap result $found {dict get $result result}
} -result {found at_least}

test clock_edge-1.14 {after the scan of both results, only the one with a bracket is asked for} -body {
    search {137.3 10000}
    expr {$::asked - 2 * 17 == $::probed - 17}
} -result 1

test clock_edge-1.11 {a top at or below the fastest edge, a resolution of 0 and no scan points fail} -body {
    list [catch {uctile::clock_edge::search {thresholds 100} 1 600 600} one] $one \
        [catch {uctile::clock_edge::search {thresholds 100} 1 10 600 0} two] $two \
        [catch {uctile::clock_edge::search {thresholds 100} 1 10 600 1 0} three] $three
} -result {1 {clock_edge: the top edge of 600.0 ps is not above the fastest edge of 600.0 ps} 1 {clock_edge: the resolution must be greater than 0, got 0} 1 {clock_edge: the count of scan points must be a whole number of at least 1, got "0"}}

test clock_edge-1.12 {a probe that holds and fails at random ends within the bounded count of steps, each bracket between a hold and a failure} -body {
    expr {srand(7)}
    set found [uctile::clock_edge::search {apply {{edges wanted} {lmap edge $edges {list [expr {rand() < 0.7}] [expr {rand() < 0.5}]}}}} 2 10 600]
    lmap result $found {
        expr {[dict get $result result] in {found fails at_least} && [dict get $result steps] <= 17 + 2 * 7}
    }
} -result {1 1}

puts "clock_edge.test: the least result"
proc result {result edge} {
    dict create result $result edge_ps $edge fails_ps [expr {$edge + 1}] steps 20
}

test clock_edge-2.1 {the smaller edge is picked, the smaller first} -body {
    uctile::clock_edge::least [dict create a [result found 110.8] b [result found 315.4]]
} -result a

test clock_edge-2.2 {the smaller edge is picked, the smaller last} -body {
    uctile::clock_edge::least [dict create a [result found 315.4] b [result found 110.8]]
} -result b

test clock_edge-2.3 {a failing result beats one found at the fastest edge, in either order} -body {
    list [uctile::clock_edge::least [dict create a [result fails 0] b [result found 10]]] \
        [uctile::clock_edge::least [dict create a [result found 10] b [result fails 0]]]
} -result {a b}

test clock_edge-2.4 {a result at least the top counts at the top, in either order} -body {
    list [uctile::clock_edge::least [dict create a [result at_least 600.0] b [result found 599]]] \
        [uctile::clock_edge::least [dict create a [result found 599] b [result at_least 600.0]]]
} -result {b a}

test clock_edge-2.5 {among equal edges the first is kept} -body {
    uctile::clock_edge::least [dict create a [result found 110.8] b [result found 110.8]]
} -result a

test clock_edge-2.6 {no results, or a garbled edge, fail} -body {
    list [catch {uctile::clock_edge::least {}} one] $one \
        [catch {uctile::clock_edge::least [dict create a [dict create result found edge_ps 1x fails_ps {} steps 1]]} two] $two
} -result {1 {clock_edge: no results to pick from} 1 {clock_edge: the edge of a must be a finite decimal number, got "1x"}}

test clock_edge-2.7 {the summary gives the least edge, its name, the failing count and whether all reached the top} -body {
    list [uctile::clock_edge::summary [dict create a [result at_least 600.0] b [result found 110.8] c [result at_least 600.0]]] \
        [uctile::clock_edge::summary [dict create a [result found 110.8] b [result fails 0] c [result fails 0]]] \
        [uctile::clock_edge::summary [dict create a [result at_least 600.0] b [result at_least 600.0]]]
} -result {{name b failing 0 holds_to_top 0 edge_ps 110.8} {name b failing 2 holds_to_top 0 edge_ps 0} {name a failing 0 holds_to_top 1 edge_ps 600.0}}

puts "clock_edge.test: reading ngspice's output"
test clock_edge-3.1 {each copy's Q is judged against the 10 % band of each captured value} -body {
    set judged [uctile::clock_edge::judge [read_text [file join $cases held.out]] $uctile::clock_edge::cases 120.625 1.2]
    list [dict get $judged held] [lmap margin [dict get $judged margins] {format %.4f $margin}]
} -result {{1 1 1 0 1 1} {0.1172 0.1168 0.1172 -1.0800 0.1154 0.1156}}

test clock_edge-3.2 {Q just inside and just past its band} -body {
    set text "edge_ck_rise = 1.0e-10\nq0_d1 = 1.0801\nq0_d0 = 0.1199"
    set past "edge_ck_rise = 1.0e-10\nq0_d1 = 1.0799\nq0_d0 = 0.1201"
    list [dict get [uctile::clock_edge::judge $text hold_limit 100 1.2] held] \
        [dict get [uctile::clock_edge::judge $past hold_limit 100 1.2] held]
} -result {{1 1} {0 0}}

test clock_edge-3.3 {an output that ends before the measures fails} -body {
    uctile::clock_edge::judge [read_text [file join $cases missing.out]] $uctile::clock_edge::cases 120.625 1.2
} -returnCodes error -result {ngspice: no value for edge_ck_fall}

test clock_edge-3.4 {a garbled measure fails} -body {
    uctile::clock_edge::judge [read_text [file join $cases garbled.out]] $uctile::clock_edge::cases 120.625 1.2
} -returnCodes error -result {ngspice: q1_d0 must be a finite decimal number, got "1.2000.00e+00"}

test clock_edge-3.5 {an empty output fails} -body {
    uctile::clock_edge::judge "" hold_limit 100 1.2
} -returnCodes error -result {ngspice: no value for edge_ck_rise}

test clock_edge-3.6 {a CK edge 1 % off the one asked for passes, and more, or half or twice it, fails} -body {
    lmap asked {120.625 119.44 119.4 60.3125 241.25} {
        catch {uctile::clock_edge::judge [read_text [file join $cases held.out]] $uctile::clock_edge::cases $asked 1.2}
    }
} -result {0 0 1 1 1}

puts "clock_edge.test: hold limits from the Liberty"
set liberty [read_text [file join $cases uctile_typ_1p20V_25C.lib]]
proc table {values} {
    dict create variables {related_pin_transition constrained_pin_transition} \
        index {{0.01 0.06 0.15} {0.01 0.1 0.3}} values $values
}
set table [table {{-0.15 -0.18 -0.24} {-0.18 -0.22 -0.27} {-0.23 -0.27 -0.32}}]

# By hand: at CK 0.1 ns the row weight is 0.04 / 0.09, at D 0.012 ns the
# column weight is 0.002 / 0.09, so the rows give -0.180889 and -0.230889
# and the value is -0.180889 - 0.444444 x 0.05 = -0.203111 ns
test clock_edge-4.1 {between grid points the four around are weighted bilinearly, as by hand} -body {
    format %.6f [uctile::clock_edge::interpolate $table 0.1 0.012]
} -result -0.203111

test clock_edge-4.2 {the table's own entries are taken exactly at its grid points} -body {
    lmap {clock data} {0.01 0.01 0.06 0.1 0.15 0.3 0.15 0.01} {
        uctile::clock_edge::interpolate $table $clock $data
    }
} -result {-0.15 -0.22 -0.32 -0.23}

test clock_edge-4.3 {a point just outside either index is refused} -body {
    lmap {clock data} {0.0099 0.01 0.1501 0.01 0.01 0.0099 0.15 0.3001} {
        catch {uctile::clock_edge::interpolate $table $clock $data hold}
    }
} -result {1 1 1 1}

test clock_edge-4.4 {the fixture's CK max_transition, fastest CK point and hold limits are read} -body {
    set library [uctile::clock_edge::read_library $liberty uctile_dff]
    list [dict get $library max_transition_ns] [dict get $library fastest_ns] \
        [uctile::clock_edge::hold_ps $library 1 10.0] [uctile::clock_edge::hold_ps $library 0 150.0] \
        [uctile::clock_edge::hold_ps $library 0 105.0]
} -result {0.15 0.01 -120.0 102.0 87.5}

test clock_edge-4.5 {past the slowest CK point the hold limit is that point's, and below the fastest it is refused} -body {
    list [uctile::clock_edge::hold_ps $library 1 600.0] [uctile::clock_edge::hold_ps $library 0 150.1] \
        [catch {uctile::clock_edge::hold_ps $library 1 9.9} message] $message
} -result {-147.0 102.0 1 {clock_edge: a CK edge of 9.9 ps is faster than the hold table's first point of 0.01 ns}}

test clock_edge-4.6 {a missing Liberty is refused} -body {
    uctile::clock_edge::library typ_1p20V_25C uctile_dff [file join $scratch nolib]
} -returnCodes error -result "clock_edge: there is no readable Liberty for corner typ_1p20V_25C at [file join $scratch nolib uctile_typ_1p20V_25C.lib]"

test clock_edge-4.7 {a Liberty cut short is refused, naming it} -body {
    file mkdir [file join $scratch badlib]
    set path [file join $scratch badlib uctile_typ_1p20V_25C.lib]
    set channel [open $path w]
    puts $channel [string range $liberty 0 [string first "pin (CK)" $liberty]]
    close $channel
    uctile::clock_edge::library typ_1p20V_25C uctile_dff [file dirname $path]
} -returnCodes error -match glob -result "clock_edge: cannot take the CK edges and hold limits of uctile_dff from $scratch/badlib/uctile_typ_1p20V_25C.lib: specify: *"

test clock_edge-4.8 {a garbled hold entry is refused} -body {
    uctile::clock_edge::read_library [string map {-0.124 -0.1x4} $liberty] uctile_dff
} -returnCodes error -result {specify: cell uctile_dff pin D hold_rising from CK fall_constraint values must be a finite decimal number, got "-0.1x4"}

test clock_edge-4.9 {a two-phase Liberty, with CKP in place of CK, is refused} -body {
    uctile::clock_edge::read_library [string map {(CK) (CKP) {"CK"} {"CKP"}} $liberty] uctile_dff
} -returnCodes error -result {specify: cell uctile_dff has 0 pin groups named CK}

test clock_edge-4.10 {a CK pin without a max_transition, or with one of 0, is refused} -body {
    list [catch {uctile::clock_edge::read_library [string map {{max_transition : 0.15;} {}} $liberty] uctile_dff} one] $one \
        [catch {uctile::clock_edge::read_library [string map {{max_transition : 0.15;} {max_transition : 0;}} $liberty] uctile_dff} two] $two
} -result {1 {specify: pin CK has no max_transition} 1 {clock_edge: the CK max_transition of uctile_dff must be greater than 0, got 0}}

test clock_edge-4.11 {a library in ps, or with 10 to 90 % transitions, is refused} -body {
    list [catch {uctile::clock_edge::read_library [string map {{"1ns"} {"1ps"}} $liberty] uctile_dff} one] $one \
        [catch {uctile::clock_edge::read_library [string map {{upper_threshold_pct_rise : 80} {upper_threshold_pct_rise : 90}} $liberty] uctile_dff} two] $two
} -result {1 {clock_edge: the library's time_unit is 1ps, where the bench needs 1ns} 1 {clock_edge: the library's slew_upper_threshold_pct_rise is 90, where the bench needs 80}}

test clock_edge-4.12 {an unknown corner is refused} -body {
    uctile::clock_edge::library nocorner uctile_dff $cases
} -returnCodes error -match glob -result {ngspice: unknown corner 'nocorner', expected one of typ_1p20V_25C, *}

puts "clock_edge.test: the CK wiring capacitance"
test clock_edge-5.1 {every capacitor on CK or a piece of it in the cell is summed, and no other} -body {
    format %.4f [uctile::clock_edge::ck_wiring_ff [read_text [file join $cases wiring.spice]] uctile_dff $scratch]
} -result 0.5000

test clock_edge-5.2 {a netlist without the cell, with the cell cut short, or with a garbled capacitor, fails} -body {
    set text [read_text [file join $cases wiring.spice]]
    list [catch {uctile::clock_edge::ck_wiring_ff $text uctile_dffx $scratch} one] $one \
        [catch {uctile::clock_edge::ck_wiring_ff [string range $text 0 [string last .ends $text]-1] uctile_dff $scratch} two] $two \
        [catch {uctile::clock_edge::ck_wiring_ff [string map {0.25f 0.2.5f} $text] uctile_dff $scratch} three] \
        [string match {*0.2.5f is not a number} $three]
} -result {1 {ngspice: the netlist holds no subcircuit uctile_dffx} 1 {ngspice: the subcircuit uctile_dff has no .ends} 1 1}

puts "clock_edge.test: waveforms and decks"
set library [uctile::clock_edge::read_library $liberty uctile_dff]

# Times at which a piecewise-linear wave crosses a level, rising or falling
proc crossings {points level} {
    set found {}
    set pairs {}
    foreach {time value} $points {
        lappend pairs [list $time $value]
    }
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        lassign [lindex $pairs $index-1] t0 v0
        lassign [lindex $pairs $index] t1 v1
        if {($v0 - $level) * ($v1 - $level) < 0} {
            lappend found [format %.3f [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]]
        }
    }
    return $found
}

test clock_edge-6.1 {each clock's edge under test takes the asked 20 to 80 % time, the others the fastest} -body {
    set wave [uctile::clock_edge::waveforms $uctile::clock_edge::cases 150 10 $library 1.2]
    set rise [dict get $wave clocks ck_rise]
    set fall [dict get $wave clocks ck_fall]
    lmap {clock index} [list $rise 2 $fall 3 $rise 3 $fall 2] {
        format %.3f [expr {abs([lindex [crossings $clock 0.96] $index] - [lindex [crossings $clock 0.24] $index])}]
    }
} -result {150.000 150.000 10.000 10.000}

test clock_edge-6.2 {D moves at the hold limit, 20 ps after the edge, or midway through the judged part of CK high} -body {
    set rise [lindex [crossings [dict get $wave clocks ck_rise] 0.6] 2]
    set data [dict get $wave data]
    set cycle [lindex [dict get $wave timeline cycles] 0]
    list [expr {[lindex [crossings [dict get $data hold_limit points] 0.6] 1] - $rise}] \
        [expr {[lindex [crossings [dict get $data after_20ps points] 0.6] 1] - $rise}] \
        [expr {[lindex [crossings [dict get $data slow_fall points] 0.6] 1]
            == ([dict get $cycle from] + [dict get $cycle fall] - 125) / 2.0}] \
        [dict get $data slow_fall clock]
} -result {-147.0 20.0 1 ck_fall}

test clock_edge-6.3 {Q is judged from 1 ns after the rising ramp ends to 1 ns after the falling ramp ends} -body {
    set cycle [lindex [dict get $wave timeline cycles] 1]
    list [expr {[dict get $cycle from] - [dict get $cycle rise]}] [expr {[dict get $cycle to] - [dict get $cycle fall]}]
} -result {1125.0 1125.0}

proc flat {hold} {
    set row "\"[join [lrepeat 3 $hold] {, }]\""
    uctile::clock_edge::read_library [regsub -all {values \([^)]*\)} $::liberty "values ($row, $row, $row)"] uctile_dff
}

test clock_edge-6.4 {a hold limit that keeps D in its cycle is taken, and one just past it is refused} -body {
    list [llength [dict get [uctile::clock_edge::waveforms hold_limit 150 10 [flat -0.875] 1.2] data]] \
        [catch {uctile::clock_edge::waveforms hold_limit 150 10 [flat -0.876] 1.2} message] $message
} -result {2 1 {clock_edge: case hold_limit moves D -876.0 ps after the rising edge, outside -875.0 to 2105.0 ps}}

test clock_edge-6.5 {the deck has a copy a case with its own D, Q and load, in the netlist's port order} -body {
    set setup [dict create header h.spice netlist n.spice cell uctile_dff order {CK D Q VSS VDD} vdd 1.2 \
        library $library fastest_ps 10.0]
    set deck [uctile::clock_edge::deck $setup $uctile::clock_edge::cases 150]
    list [regexp -all -line {^Xdut\d} $deck] [regexp -line {^Xdut2 ck_fall d2 q2 vss vdd uctile_dff$} $deck] \
        [regexp -all -line {^Cload\d q\d 0 5f$} $deck] [regexp -all -line {^meas tran q\d_d[01] (min|max) } $deck] \
        [regexp -all -line {^meas tran clock_to_q} $deck]
} -result {3 1 3 6 0}

# Simulate the schematic of the bit slice, and the split-clock form whose
# 20 ps case has a threshold, at the typical corner
puts "clock_edge.test: the schematics at typ_1p20V_25C in ngspice"
set header [write header.spice [uctile::ngspice::header typ_1p20V_25C]]
set netlists [dict create \
    slice [write uctile_dff.spice [uctile::ngspice::cdl_to_spice [read_text [file join $root cells uctile_dff.cdl]]]] \
    split [write split_dff.spice [uctile::ngspice::cdl_to_spice [read_text [file join $cases split_dff.cdl]]]]]
set netlist [dict get $netlists slice]

# Run the bench as signoff does, with the fixture Liberty, and return the
# exit code and what it printed
proc run_bench {folder changes {arguments {}}} {
    file mkdir $folder
    set settings [dict merge [dict create SIGNOFF_HEADER $::header SIGNOFF_NETLIST $::netlist \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_CORNER typ_1p20V_25C] $changes]
    set unset {}
    set words {}
    dict for {name value} $settings {
        if {$value eq "unset"} {
            lappend unset -u $name
        } else {
            lappend words $name=$value
        }
    }
    set status [catch {
        exec env {*}$unset {*}$words [info nameofexecutable] [file join $::root benches clock_edge.tcl] \
            {*}$arguments --library $::cases uctile_dff 2>@1
    } printed options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $printed {} printed
    }
    list $code $printed
}

# Hand-written deck of the 20 ps case capturing a 0: whether Q held it
proc hand {form edge} {
    set deck [string map [list @HEADER@ $::header @NETLIST@ [dict get $::netlists $form]] \
        [read_text [file join $::cases after_20ps_${edge}ps.spice]]]
    set output [uctile::ngspice::run [file join $::scratch hand_${form}_$edge] hand $deck]
    expr {[dict get [uctile::ngspice::measures $output q_high] q_high] < 0.12}
}

set names {slowest_edge_ns measured_edge_ns holds_to_top max_transition_ns edge_ratio failing_at_fastest ck_wiring_ff}
foreach form {slice split} {
    set by_hand [dict create]
    foreach edge {10 90 140} {
        dict set by_hand $edge [hand $form $edge]
        puts "clock_edge.test: $form, hand deck at a $edge ps edge held [dict get $by_hand $edge]"
    }

    puts "clock_edge.test: the bench on the $form schematic"
    lassign [run_bench [file join $scratch bench_$form] [list SIGNOFF_NETLIST [dict get $netlists $form]]] status printed
    puts $printed

    test clock_edge-7.1.$form "the bench on the $form schematic ends well and prints every figure" -body {
        list $status [dict size [uctile::ngspice::measures $printed $names]]
    } -result {0 7}

    set figures [uctile::ngspice::measures $printed $names]
    set results [dict create]
    foreach line [split $printed \n] {
        if {[regexp {^clock_edge: (\S+) (found|at_least|fails), holds to (\S+) ps} $line -> name result edge]} {
            dict set results $name [dict create result $result edge_ps $edge]
        }
    }

    test clock_edge-7.2.$form "on the $form schematic every result is reported, and the figures follow from them" -body {
        set failing 0
        foreach result [dict values $results] {
            incr failing [expr {[dict get $result result] eq "fails"}]
        }
        set least [tcl::mathfunc::min {*}[lmap result [dict values $results] {dict get $result edge_ps}]]
        list [lsort [dict keys $results]] [expr {$failing == [dict get $figures failing_at_fastest]}] \
            [expr {abs(($failing ? 0 : $least / 1000.0) - [dict get $figures slowest_edge_ns]) < 1e-4}] \
            [expr {abs([dict get $figures edge_ratio] - [dict get $figures slowest_edge_ns] / 0.15) < 1e-3}] \
            [dict get $figures max_transition_ns] [dict get $figures ck_wiring_ff]
    } -result [list [lsort [uctile::clock_edge::entries]] 1 1 1 0.15 0.0]

    test clock_edge-7.3.$form "on the $form schematic a result held to the top reaches 600 ps, four times the fixture's 0.15 ns" -body {
        set wrong {}
        dict for {name result} $results {
            if {[dict get $result result] eq "at_least" && [dict get $result edge_ps] != 600.0} {
                lappend wrong $name
            }
        }
        set measured [dict get $figures measured_edge_ns]
        set slowest [dict get $figures slowest_edge_ns]
        list $wrong [expr {$slowest == 0 ? $measured == 0 : abs($measured - $slowest) <= 0.01 * $slowest}]
    } -result {{} 1}

    # The hand decks hold the 20 ps case's threshold to its bracket, so an
    # edge off by a factor of 2 fails wherever the threshold lies in it
    test clock_edge-7.4.$form "on the $form schematic the 20 ps case with a captured 0 agrees with the hand decks at 10, 90 and 140 ps" -body {
        set result [dict get $results after_20ps_d0]
        set edge [dict get $result edge_ps]
        set fails [expr {[dict get $result result] eq "fails"}]
        list [expr {[dict get $by_hand 10] == !$fails}] \
            [expr {![dict get $by_hand 10] || [dict get $by_hand 90] == ($edge >= 89)}] \
            [expr {![dict get $by_hand 10] || [dict get $by_hand 140] == ($edge >= 139)}]
    } -result {1 1 1}
}

test clock_edge-7.5 {the split-clock form's 20 ps case holds by hand at 90 ps and fails at 140 ps, and sets the slowest edge} -body {
    list [dict get $by_hand 90] [dict get $by_hand 140] [dict get $results after_20ps_d0 result] \
        [regexp -line {^clock_edge: the slowest holding edge is set by after_20ps_d0$} $printed]
} -result {1 0 found 1}

test clock_edge-7.6 {the bench refuses a run without a corner, with a two-phase netlist, or with an unknown option} -body {
    set two [write two_phase.spice ".subckt uctile_dff D CKP CKN Q VDD VSS\n.ends uctile_dff"]
    list [run_bench [file join $scratch no_corner] {SIGNOFF_CORNER unset}] \
        [run_bench [file join $scratch two_phase] [list SIGNOFF_NETLIST $two]] \
        [lindex [run_bench [file join $scratch option] {} --samples] 0]
} -result {{1 {clock_edge: SIGNOFF_CORNER is not set}} {1 {clock_edge: uctile_dff has ports 'D CKP CKN Q VDD VSS', expected D CK Q VDD VSS in any order}} 2}

test clock_edge-7.7 {a header of a kit that is not installed fails the bench} -body {
    set wrong [write nokit.spice ".lib [file join $::env(PDK_ROOT) nokit models cornerMOSlv.lib] mos_tt"]
    lassign [run_bench [file join $scratch nokit] [list SIGNOFF_HEADER $wrong]] code printed
    list $code [string match "*ngspice*" $printed]
} -result {1 1}

puts "clock_edge.test: the hold-limit case alone, at nominal devices and with mismatch"
proc mismatch_header {seed} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    write mismatch_$seed.spice [join [list "* typ_1p20V_25C sample $seed" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt_mismatch" \
        ".lib [file join $models cornerMOShv.lib] mos_tt_mismatch" \
        ".lib [file join $models cornerRES.lib] res_typ_mismatch" \
        ".lib [file join $models cornerCAP.lib] cap_typ_mismatch" \
        ".lib [file join $models cornerHBT.lib] hbt_typ_mismatch" \
        ".lib [file join $models cornerDIO.lib] dio_tt" \
        ".option seed=$seed" ".temp 25" ".param vdd=1.2"] \n]
}
set samples [dict create]
foreach {label changes} [list nominal {} seed_1 [list SIGNOFF_HEADER [mismatch_header 1] SIGNOFF_SEED 1] \
        again_1 [list SIGNOFF_HEADER [mismatch_header 1] SIGNOFF_SEED 1] \
        seed_2 [list SIGNOFF_HEADER [mismatch_header 2] SIGNOFF_SEED 2]] {
    lassign [run_bench [file join $scratch $label] $changes --mismatch] code printed
    puts $printed
    dict set samples $label [list $code $printed]
}

proc delays {label} {
    lassign [dict get $::samples $label] code printed
    dict values [uctile::ngspice::measures $printed {clock_to_q_rise_ps clock_to_q_fall_ps}]
}

test clock_edge-8.1 {the mismatch mode prints its figures, at nominal devices and for each sample} -body {
    lmap label {nominal seed_1 seed_2} {
        lassign [dict get $samples $label] code printed
        set figures [uctile::ngspice::measures $printed {holds q_margin_v clock_to_q_rise_ps clock_to_q_fall_ps}]
        list $code [expr {[dict get $figures holds] in {0.0 1.0}}] [expr {[dict get $figures clock_to_q_rise_ps] > 0}]
    }
} -result {{0 1 1} {0 1 1} {0 1 1}}

test clock_edge-8.2 {a seed draws its own sample, again the same, and another seed another} -body {
    list [expr {[delays seed_1] eq [delays again_1]}] [expr {[delays seed_1] ne [delays seed_2]}] \
        [expr {[delays seed_1] ne [delays nominal]}]
} -result {1 1 1}

test clock_edge-8.3 {a seed with a header that draws no mismatch is refused} -body {
    run_bench [file join $scratch plain_seed] {SIGNOFF_SEED 3} --mismatch
} -result {1 {clock_edge: SIGNOFF_SEED is 3, but the header loads no mismatch section}}

removeDirectory clock_edge_scratch
cleanupTests
