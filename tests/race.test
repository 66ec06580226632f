# Race bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches race.tcl]

set scratch [makeDirectory race_scratch]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Fake probes: Q holds up to a threshold, or in a list of bands
proc threshold {limit skew} {
    incr ::calls
    expr {$skew <= $limit}
}

proc bands {bands skew} {
    incr ::calls
    foreach {low high} $bands {
        if {$skew >= $low && $skew <= $high} {
            return 1
        }
    }
    return 0
}

proc case {value clock sign edge} {
    dict create value $value clock $clock sign $sign edge $edge
}

proc result {result margin} {
    dict create result $result margin_ps $margin flips_ps [expr {$margin + 1}] steps 10
}

puts "race.test: bisection with fake probes"
test race-1.1 {a threshold inside the range is found exactly} -body {
    set found [uctile::race::search {threshold 137} 950]
    list [dict get $found result] [dict get $found margin_ps] [dict get $found flips_ps]
} -result {found 137 138}

test race-1.2 {a threshold one short of the range end is found} -body {
    set found [uctile::race::search {threshold 949} 950]
    list [dict get $found result] [dict get $found margin_ps] [dict get $found flips_ps]
} -result {found 949 950}

test race-1.3 {a threshold just past the range end is at least the range} -body {
    set found [uctile::race::search {threshold 951} 950]
    list [dict get $found result] [dict get $found margin_ps] [dict get $found flips_ps]
} -result {at_least 950 {}}

test race-1.4 {a probe failing at zero skew fails} -body {
    set found [uctile::race::search {threshold -1} 950]
    list [dict get $found result] [dict get $found margin_ps] [dict get $found steps]
} -result {fails 0 1}

test race-1.5 {a race that holds again near the range end is found, not taken as at least the range} -body {
    set found [uctile::race::search {bands {0 118 900 950}} 950]
    list [dict get $found result] [dict get $found margin_ps] [dict get $found flips_ps]
} -result {found 118 119}

test race-1.6 {a probe that gives garbage fails} -body {
    uctile::race::search {apply {{skew} {return yes}}} 950
} -returnCodes error -result {race: probe at 0 ps gave 'yes', not 0 or 1}

test race-1.7 {a range of 0 fails} -body {
    uctile::race::search {threshold 10} 0
} -returnCodes error -result {race: the range must be a whole number of at least 1, got "0"}

test race-1.8 {a range that is not a whole number fails} -body {
    uctile::race::search {threshold 10} 950.5
} -returnCodes error -result {race: the range must be a whole number of at least 1, got "950.5"}

test race-1.9 {a resolution of 0 fails} -body {
    uctile::race::search {threshold 10} 950 0
} -returnCodes error -result {race: the resolution must be a whole number of at least 1, got "0"}

test race-1.13 {a count of scan points with a leading zero fails} -body {
    uctile::race::search {threshold 10} 950 1 016
} -returnCodes error -result {race: the points must be a whole number of at least 1, got "016", whose leading zero Tcl reads as octal}

test race-1.10 {a non-monotone probe ends within the bounded count of steps} -body {
    set ::calls 0
    expr {srand(7)}
    set found [uctile::race::search {apply {{skew} {incr ::calls; expr {$skew == 0 || rand() < 0.5}}}} 950]
    set bound [expr {1 + 16 + int(ceil(log(950.0 / 16) / log(2))) + 1}]
    list [expr {$::calls == [dict get $found steps]}] [expr {$::calls <= $bound}]
} -result {1 1}

test race-1.11 {a probe that always holds ends after the scan} -body {
    set ::calls 0
    uctile::race::search {threshold 100000} 950
    set ::calls
} -result 17

test race-1.12 {a range shorter than the scan tries each skew once} -body {
    set ::calls 0
    set found [uctile::race::search {threshold 2} 3]
    list [dict get $found result] [dict get $found margin_ps] $::calls
} -result {found 2 4}

puts "race.test: the least case"
test race-2.1 {the smaller margin is picked, the smaller first} -body {
    uctile::race::least [dict create b [result found 80] a [result found 120]]
} -result b

test race-2.2 {the smaller margin is picked, the smaller last} -body {
    uctile::race::least [dict create a [result found 120] b [result found 80]]
} -result b

test race-2.3 {a failing case beats a found case of margin 0, in either order} -body {
    list [uctile::race::least [dict create a [result found 0] b [result fails 0]]] \
        [uctile::race::least [dict create b [result fails 0] a [result found 0]]]
} -result {b b}

test race-2.4 {a case held over its range counts at its range} -body {
    uctile::race::least [dict create a [result at_least 750] b [result found 751]]
} -result a

test race-2.5 {an empty dict fails} -body {
    uctile::race::least {}
} -returnCodes error -result {race: no case results to pick from}

test race-2.6 {a garbled margin fails} -body {
    uctile::race::least [dict create a [result found 80] b [dict create result found margin_ps 8x0]]
} -returnCodes error -result {race: the margin of case b must be a finite decimal number, got "8x0"}

test race-2.7 {a margin of Inf fails} -body {
    uctile::race::least [dict create a [result found 80] b [dict create result found margin_ps Inf]]
} -returnCodes error -result {race: the margin of case b must be a finite decimal number, got "Inf"}

puts "race.test: reading Q"
foreach {name output value expected} {
    3.1 "q_end = 1.081" 1 1
    3.2 "q_end = 1.079" 1 0
    3.3 "q_end = 0.119" 0 1
    3.4 "q_end = 0.121" 0 0
} {
    test race-$name "Q of $output against the 10 % band of data $value at 1.2 V" -body {
        uctile::race::holds $output $value 1.2
    } -result $expected
}

test race-3.5 {a missing q_end fails} -body {
    uctile::race::holds "q_other = 1.2" 1 1.2
} -returnCodes error -result {ngspice: no value for q_end}

test race-3.6 {a garbled q_end fails} -body {
    uctile::race::holds "q_end = 1.2.3" 1 1.2
} -returnCodes error -result {ngspice: q_end must be a finite decimal number, got "1.2.3"}

test race-3.7 {a q_end of inf, nan or one that overflows fails} -body {
    lmap value {inf -nan 1e400} {
        list [catch {uctile::race::holds "q_end = $value" 1 1.2} message] $message
    }
} -result {{1 {ngspice: q_end must be a finite decimal number, got "inf"}} {1 {ngspice: q_end must be a finite decimal number, got "-nan"}} {1 {ngspice: q_end must be a finite decimal number, got "1e400", which overflows to Inf}}}

puts "race.test: waveforms"
# Pair up the time and value of each point of a wave
proc points {wave key} {
    set pairs {}
    foreach {time value} [dict get $wave $key] {
        lappend pairs [list $time $value]
    }
    return $pairs
}

# Points of a wave that moved from the unskewed wave, with their shift
proc moved {case skew key} {
    set plain [points [uctile::race::waveforms $case 0 1.2] $key]
    set skewed [points [uctile::race::waveforms $case $skew 1.2] $key]
    set shifts {}
    foreach a $plain b $skewed {
        if {$a ne $b} {
            lappend shifts [list [lindex $a 0] [expr {[lindex $b 0] - [lindex $a 0]}]]
        }
    }
    return $shifts
}

test race-4.1 {a late skew on the rising edge moves only the CKN fall at 2500 ps} -body {
    list [moved [case 1 rise 1 30] 100 ckn] [moved [case 1 rise 1 30] 100 ckp] [moved [case 1 rise 1 30] 100 d]
} -result {{{2475.0 100.0} {2525.0 100.0}} {} {}}

test race-4.2 {an early skew on the falling edge moves only the CKN rise at 3500 ps, earlier} -body {
    moved [case 0 fall -1 150] -100 ckn
} -result {{3375.0 -100.0} {3625.0 -100.0}}

test race-4.3 {CKN is the complement of CKP at zero skew} -body {
    set wave [uctile::race::waveforms [case 1 rise 1 30] 0 1.2]
    set ckp [points $wave ckp]
    set ckn [points $wave ckn]
    set errors 0
    foreach a $ckp b $ckn {
        if {[lindex $a 0] != [lindex $b 0] || abs([lindex $a 1] + [lindex $b 1] - 1.2) > 1e-9} {
            incr errors
        }
    }
    list [llength $ckp] $errors
} -result {13 0}

test race-4.4 {D stores the complement at the first edge, the value at the second, and turns 20 ps after it} -body {
    lmap value {1 0} {
        points [uctile::race::waveforms [case $value rise 1 30] 0 1.2] d
    }
} -result {{{0 0} {1490.0 0} {1510.0 1.2} {2510.0 1.2} {2530.0 0}} {{0 1.2} {1490.0 1.2} {1510.0 0} {2510.0 0} {2530.0 1.2}}}

test race-4.5 {Q is sampled after the falling edge that follows the capture and before the third rising edge less its ramp} -body {
    lmap edge {30 150} {
        set wave [uctile::race::waveforms [case 1 rise 1 $edge] 0 1.2]
        set sample [dict get $wave sample]
        set ramp [uctile::race::ramp_ps $edge]
        list $sample [expr {$sample > 3500 + $ramp && $sample < 4500 - $ramp}] \
            [expr {[dict get $wave stop] < 4500 - $ramp / 2}]
    }
} -result {{4400.0 1 1} {4200.0 1 1}}

test race-4.6 {the range end is allowed, a skew 1 ps past it fails, in both signs} -body {
    set case [case 1 rise 1 30]
    list [dict exists [uctile::race::waveforms $case 950 1.2] ckn] \
        [dict exists [uctile::race::waveforms $case -950 1.2] ckn] \
        [catch {uctile::race::waveforms $case 951 1.2}] \
        [catch {uctile::race::waveforms $case -951 1.2}]
} -result {1 1 1 1}

test race-4.7 {a garbled skew fails} -body {
    uctile::race::waveforms [case 1 rise 1 30] 1O0 1.2
} -returnCodes error -result {race: skew must be a finite decimal number, got "1O0"}

test race-4.8 {the range is half the period less one full ramp, at both spine edges} -body {
    list [uctile::race::range_ps 30] [uctile::race::range_ps 150]
} -result {950 750}

test race-4.9 {the cases cover both values, edges, signs and spine edges once each} -body {
    set names [lmap case [uctile::race::cases] {uctile::race::name $case}]
    list [llength $names] [llength [lsort -unique $names]] [lsearch -inline $names d0_fall_early_150ps]
} -result {16 16 d0_fall_early_150ps}

puts "race.test: ports and worker results"
test race-5.1 {the port order of the subcircuit is followed, across a continuation line} -body {
    uctile::race::ports "* cell\n.subckt uctile_dff VSS Q d\n+ CKN CKP VDD\nX0 a b c\n.ends" uctile_dff
} -result {VSS Q D CKN CKP VDD}

test race-5.2 {a missing port fails} -body {
    uctile::race::ports ".subckt uctile_dff D CKP Q VDD VSS\n.ends" uctile_dff
} -returnCodes error -result {race: uctile_dff has ports 'D CKP Q VDD VSS', expected D CKP CKN Q VDD VSS in any order}

test race-5.3 {a netlist without the cell fails} -body {
    uctile::race::ports ".subckt uctile_dff_tg D CKP CKN Q VDD VSS\n.ends" uctile_dff
} -returnCodes error -result {race: the netlist holds no subcircuit uctile_dff}

test race-5.4 {the deck instantiates the cell in its own port order} -body {
    set setup [dict create header h.spice netlist n.spice cell uctile_dff \
        order {VSS Q D CKN CKP VDD} vdd 1.2]
    regexp -line -inline {^Xdut .*$} [uctile::race::deck $setup [case 1 rise 1 30] 10]
} -result {{Xdut vss q d ckn ckp vdd uctile_dff}}

proc lines {names} {
    join [lmap name $names {list result $name [result found 100]}] \n
}
set names [lmap case [uctile::race::cases] {uctile::race::name $case}]

test race-5.5 {every case is read, in the order of the cases, whatever order the workers gave} -body {
    set results [uctile::race::read_results "race: progress\n[lines [lreverse $names]]"]
    expr {[dict keys $results] eq $names}
} -result 1

test race-5.6 {a missing case fails} -body {
    uctile::race::read_results [lines [lrange $names 1 end]]
} -returnCodes error -result {race: no result for case d1_rise_late_30ps}

test race-5.7 {a case reported twice fails} -body {
    uctile::race::read_results [lines [concat $names [lindex $names 0]]]
} -returnCodes error -result {race: case d1_rise_late_30ps was reported twice}

test race-5.8 {a garbled result line fails} -body {
    uctile::race::read_results "[lines $names]\nresult d1_rise_late_30ps \{found"
} -returnCodes error -match glob -result {race: garbled result line*}

test race-5.9 {a garbled margin fails} -body {
    uctile::race::read_results "result d9 x\n[lines $names]"
} -returnCodes error -result {race: garbled result line 'result d9 x'}

test race-5.10 {a result without its flip point fails} -body {
    uctile::race::read_results [string map {{flips_ps 101 } {}} [lines $names]]
} -returnCodes error -result {race: case d1_rise_late_30ps has no flips_ps}

test race-5.11 {a margin that is not a whole number fails} -body {
    uctile::race::read_results [string map {{margin_ps 100} {margin_ps 1e2}} [lines $names]]
} -returnCodes error -result {race: margin_ps of case d1_rise_late_30ps must be a whole number of at least 0, got "1e2"}

test race-5.12 {a count of steps of 0 or with a leading zero fails} -body {
    list [catch {uctile::race::read_results [string map {{steps 10} {steps 0}} [lines $names]]} one] $one \
        [catch {uctile::race::read_results [string map {{steps 10} {steps 010}} [lines $names]]} two] $two
} -result {1 {race: steps of case d1_rise_late_30ps must be a whole number of at least 1, got "0"} 1 {race: steps of case d1_rise_late_30ps must be a whole number of at least 1, got "010", whose leading zero Tcl reads as octal}}

# Simulate the schematic at the typical corner. The 150 ps late rising
# case loses its race near 160 ps, so 80 ps must hold and 240 ps flip,
# while the same 240 ps on the other sign or the other edge holds.
puts "race.test: the schematic at typ_1p20V_25C in ngspice"
set channel [open [file join $root cells uctile_dff.cdl] r]
set netlist [write uctile_dff.spice [uctile::ngspice::cdl_to_spice [read $channel]]]
close $channel
set header [write header.spice [uctile::ngspice::header typ_1p20V_25C]]
set setup [dict create header $header netlist $netlist cell uctile_dff \
    order {D CKP CKN Q VDD VSS} vdd 1.2 folder [file join $scratch probes]]

test race-6.1 {80 ps late on the rising edge holds and 240 ps flips} -body {
    list [uctile::race::probe $setup [case 1 rise 1 150] 80] \
        [uctile::race::probe $setup [case 1 rise 1 150] 240]
} -result {1 0}

test race-6.2 {240 ps early on the rising edge, or late on the falling edge, holds} -body {
    list [uctile::race::probe $setup [case 1 rise -1 150] 240] \
        [uctile::race::probe $setup [case 1 fall 1 150] 240]
} -result {1 1}

test race-6.3 {the search finds the margin of the late rising case between 80 and 240 ps} -body {
    set found [uctile::race::search [list uctile::race::probe $setup [case 1 rise 1 150]] 750]
    puts "race.test: d1_rise_late_150ps margin [dict get $found margin_ps] ps"
    list [dict get $found result] [expr {[dict get $found margin_ps] > 80 && [dict get $found margin_ps] < 240}]
} -result {found 1}

# Run the bench as signoff does
proc bench {folder header netlist} {
    file mkdir $folder
    set status [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
            SIGNOFF_VDD=1.2 SIGNOFF_CORNER=typ_1p20V_25C \
            [info nameofexecutable] [file join $::root benches race.tcl] uctile_dff 2>@1
    } printed]
    list $status $printed
}

# Run the bench with some settings changed (a value of "unset" leaves the
# setting out), from a run folder that holds a sentinel file, and return
# the exit code and what it printed
proc run_bench {folder changes {arguments uctile_dff}} {
    file mkdir $folder
    set channel [open [file join $folder sentinel] w]
    puts $channel sentinel
    close $channel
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
        exec env {*}$unset {*}$words [info nameofexecutable] [file join $::root benches race.tcl] {*}$arguments 2>@1
    } printed options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $printed {} printed
    }
    list $code $printed
}

# Every file under a folder, with the sentinel's text
proc contents {folder} {
    set found {}
    foreach path [lsort [exec find $folder -mindepth 1]] {
        lappend found [string range $path [string length $folder/] end]
    }
    set channel [open [file join $folder sentinel] r]
    lappend found [string trim [read $channel]]
    close $channel
    return $found
}

puts "race.test: refusing signoff's settings before any worker starts"
set number 0
foreach {changes message} {
    {SIGNOFF_VDD -1.2} {race: SIGNOFF_VDD must be greater than 0, got -1.2}
    {SIGNOFF_VDD 0} {race: SIGNOFF_VDD must be greater than 0, got 0}
    {SIGNOFF_VDD Inf} {race: SIGNOFF_VDD must be a finite decimal number, got "Inf"}
    {SIGNOFF_VDD NaN} {race: SIGNOFF_VDD must be a finite decimal number, got "NaN"}
    {SIGNOFF_VDD 1e400} {race: SIGNOFF_VDD must be a finite decimal number, got "1e400", which overflows to Inf}
    {SIGNOFF_VDD abc} {race: SIGNOFF_VDD must be a finite decimal number, got "abc"}
    {SIGNOFF_VDD {}} {race: SIGNOFF_VDD must be a finite decimal number, got ""}
    {SIGNOFF_VDD unset} {race: SIGNOFF_VDD is not set}
    {SIGNOFF_NETLIST unset} {race: SIGNOFF_NETLIST is not set}
    {SIGNOFF_NETLIST {}} {race: SIGNOFF_NETLIST is empty}
    {SIGNOFF_NETLIST absent.spice} {race: SIGNOFF_NETLIST names no readable file: @/absent.spice}
    {SIGNOFF_HEADER absent_header.spice} {race: SIGNOFF_HEADER names no readable file: @/absent_header.spice}
} {
    incr number
    set message [string map [list @ [pwd]] $message]
    test race-9.$number "the bench refuses [list $changes], naming it, with no worker started" -body {
        set folder [file join $scratch refused_$number]
        lassign [run_bench $folder $changes] code printed
        list $code $printed [contents $folder]
    } -result [list 1 $message {sentinel sentinel}]
}

test race-9.13 {a run folder that does not exist is refused, not made} -body {
    set folder [file join $scratch refused_folder]
    lassign [run_bench $folder [list SIGNOFF_DIR [file join $folder none]]] code printed
    list $code $printed [contents $folder]
} -result [list 1 "race: SIGNOFF_DIR names no writable folder: [file join $scratch refused_folder none]" {sentinel sentinel}]

# A worker's own folder lies in the run folder, so a refused worker must
# leave it unmade
set number 13
foreach {index count message} {
    x 2 {race: the worker index must be a whole number of at least 0, got "x"}
    -1 2 {race: the worker index must be a whole number of at least 0, got "-1"}
    2 2 {race: the worker index must be below the worker count 2, got 2}
    0 0 {race: the worker count must be a whole number of at least 1, got "0"}
    0 02 {race: the worker count must be a whole number of at least 1, got "02", whose leading zero Tcl reads as octal}
} {
    incr number
    test race-9.$number "a worker of index [list $index] of [list $count] is refused before it simulates" -body {
        set folder [file join $scratch worker_$number]
        set own [dict replace $setup folder [file join $folder worker]]
        lassign [run_bench $folder {} [list --worker $own $index $count]] code printed
        list $code $printed [contents $folder]
    } -result [list 1 $message {sentinel sentinel}]
}

puts "race.test: the bench on the schematic"
lassign [bench [file join $scratch bench] $header $netlist] status printed
puts $printed

test race-7.1 {the bench ends well and prints every figure} -body {
    set figures [uctile::ngspice::measures $printed {margin_ps failing_cases confirm_hold confirm_flip}]
    list $status [dict get $figures failing_cases] [dict get $figures confirm_hold] [dict get $figures confirm_flip]
} -result {0 0.0 1.0 1.0}

test race-7.2 {the margin is that of the least case in the log} -body {
    regexp -line {^race: least margin set by (\S+)$} $printed -> least
    regexp -line "^race: $least found margin (\\d+) ps" $printed -> margin
    expr {$margin == [dict get [uctile::ngspice::measures $printed margin_ps] margin_ps]}
} -result 1

test race-7.3 {each worker ran in its own folder} -body {
    llength [glob -nocomplain -directory [file join $scratch bench] worker_*]
} -result [uctile::race::worker_count]

test race-7.4 {a header of a kit that is not installed fails the bench} -body {
    set wrong [write nokit.spice ".lib [file join $::env(PDK_ROOT) nokit models cornerMOSlv.lib] mos_tt"]
    lassign [bench [file join $scratch nokit] $wrong $netlist] status printed
    list $status [string match "*ngspice*" $printed]
} -result {1 1}

test race-7.5 {a netlist without the cell fails the bench} -body {
    set other [write other.spice ".subckt other D CKP CKN Q VDD VSS\n.ends other"]
    bench [file join $scratch other] $header $other
} -match glob -result {1 {race: the netlist holds no subcircuit uctile_dff*}}

test race-7.6 {the bench refuses to run without signoff's settings} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    uctile::race::bench uctile_dff
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {race: SIGNOFF_HEADER is not set}

test race-7.7 {a least case held over its whole range is not simulated and confirms as 1} -body {
    uctile::race::confirm [dict create folder [file join $scratch none]] [case 1 fall 1 30] \
        [dict create result at_least margin_ps 950 flips_ps {} steps 17]
} -result {hold 1 flip 1}

# Hold the binding row to twice the template's skew bound
test race-8.1 {the race_margin row of signoff/uctile.toml is twice the template's skew bound} -body {
    source [file join $root magic template.tcl]
    set channel [open [file join $root signoff uctile.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp {name = "race_margin"\s+figure = "race.margin_ps"\s+min = (\d+)} $text -> least]} {
        error "signoff/uctile.toml has no race_margin row with a min"
    }
    expr {$least == 2 * [uctile::template::get race_skew_bound_ps]}
} -result 1

removeDirectory race_scratch
cleanupTests
