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

# One threshold a copy
proc thresholds {limits skew} {
    incr ::calls
    lmap limit $limits {expr {$skew <= $limit}}
}

proc case {value clock sign edge} {
    dict create value $value clock $clock sign $sign edge $edge
}

proc result {result margin} {
    dict create result $result margin_ps $margin flips_ps [expr {$margin + 1}] steps 10 data_ps 20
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

puts "race.test: the joint search of several copies"
proc brackets {found} {
    lmap result $found {list [dict get $result result] [dict get $result margin_ps] [dict get $result flips_ps]}
}

test race-1.14 {copies failing at different skews are each found exactly, the later first} -body {
    brackets [uctile::race::joint {thresholds {137 40}} 2 950]
} -result {{found 137 138} {found 40 41}}

test race-1.15 {copies failing at different skews are each found exactly, the earlier first} -body {
    brackets [uctile::race::joint {thresholds {40 137}} 2 950]
} -result {{found 40 41} {found 137 138}}

test race-1.16 {the copies share their transients, fewer than two searches} -body {
    set ::calls 0
    uctile::race::search {threshold 40} 950
    uctile::race::search {threshold 137} 950
    set apart $::calls
    set ::calls 0
    set found [uctile::race::joint {thresholds {40 137}} 2 950]
    list $apart $::calls [lsort -unique [lmap result $found {dict get $result steps}]]
} -result {18 16 16}

test race-1.17 {a copy failing at zero fails while the others are searched} -body {
    brackets [uctile::race::joint {thresholds {137 -1 40}} 3 950]
} -result {{found 137 138} {fails 0 0} {found 40 41}}

test race-1.18 {a copy holding over the whole range is at least the range while the others are found} -body {
    set ::calls 0
    list [brackets [uctile::race::joint {thresholds {100000 137}} 2 950]] $::calls
} -result {{{at_least 950 {}} {found 137 138}} 23}

test race-1.19 {copies that all fail at zero take one step} -body {
    set ::calls 0
    set found [uctile::race::joint {thresholds {-1 -1 -1}} 3 950]
    list [brackets $found] $::calls [dict get [lindex $found 0] steps]
} -result {{{fails 0 0} {fails 0 0} {fails 0 0}} 1 1}

test race-1.20 {a copy that holds again near the range end keeps the bracket of its first failure} -body {
    brackets [uctile::race::joint [list apply {{skew} {
        list [expr {$skew <= 118 || $skew >= 900}] [expr {$skew <= 500}]
    }}] 2 950]
} -result {{found 118 119} {found 500 501}}

test race-1.21 {non-monotone copies end within the bounded count, each between a hold and a failure of its own} -body {
    set ::calls 0
    set ::seen [dict create]
    expr {srand(11)}
    set found [uctile::race::joint {apply {{skew} {
        incr ::calls
        set held [lmap copy {0 1 2} {expr {$skew == 0 || rand() < 0.6}}]
        dict set ::seen $skew $held
        return $held
    }}} 3 950]
    set bound [expr {1 + 16 + 3 * (int(ceil(log(950.0 / 16) / log(2))) + 1)}]
    set wrong 0
    set copy 0
    foreach result $found {
        if {[dict get $result result] eq "found"} {
            set low [dict get $result margin_ps]
            set high [dict get $result flips_ps]
            if {$high - $low != 1 || ![lindex [dict get $::seen $low] $copy] || [lindex [dict get $::seen $high] $copy]} {
                incr wrong
            }
        }
        incr copy
    }
    list [expr {$::calls == [dict get [lindex $found 0] steps]}] [expr {$::calls <= $bound}] $wrong
} -result {1 1 0}

test race-1.22 {a probe giving too few values or one that is not 0 or 1 fails} -body {
    list [catch {uctile::race::joint {apply {{skew} {list 1 1}}} 3 950} one] $one \
        [catch {uctile::race::joint {apply {{skew} {list 1 2 1}}} 3 950} two] $two
} -result {1 {race: probe at 0 ps gave '1 1', not 3 values of 0 or 1} 1 {race: probe at 0 ps gave '1 2 1', not 3 values of 0 or 1}}

test race-1.23 {a count of copies of 0 fails} -body {
    uctile::race::joint {thresholds {}} 0 950
} -returnCodes error -result {race: the count of copies must be a whole number of at least 1, got "0"}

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

test race-2.8 {the least data edge is picked, the smaller first} -body {
    uctile::race::summary [dict create a_at_0ps [result found 80] a_at_hold [result found 120]] {a_at_0ps a_at_hold}
} -result {name a_at_0ps failing 0 margin_ps 80}

test race-2.9 {the least data edge is picked, the smaller last} -body {
    uctile::race::summary [dict create a_at_0ps [result found 120] a_at_hold [result found 80]] {a_at_0ps a_at_hold}
} -result {name a_at_hold failing 0 margin_ps 80}

test race-2.10 {a data edge failing at zero sets the margin to 0 and is counted} -body {
    uctile::race::summary [dict create a [result found 40] a_at_0ps [result found 120] \
        a_at_hold [result fails 0]] {a_at_0ps a_at_hold}
} -result {name a_at_hold failing 1 margin_ps 0}

test race-2.11 {only the named results are summed up} -body {
    uctile::race::summary [dict create a [result found 40] a_at_0ps [result found 120]] a_at_0ps
} -result {name a_at_0ps failing 0 margin_ps 120}

test race-2.12 {a named result that is missing fails} -body {
    uctile::race::summary [dict create a_at_0ps [result found 120]] {a_at_0ps a_at_hold}
} -returnCodes error -result {race: no result for a_at_hold}

puts "race.test: reading Q"
foreach {name output value expected} {
    3.1 "q_end0 = 1.081" 1 1
    3.2 "q_end0 = 1.079" 1 0
    3.3 "q_end0 = 0.119" 0 1
    3.4 "q_end0 = 0.121" 0 0
} {
    test race-$name "Q of $output against the 10 % band of data $value at 1.2 V" -body {
        uctile::race::holds $output $value 1.2
    } -result $expected
}

test race-3.5 {a missing q_end0 fails} -body {
    uctile::race::holds "q_other = 1.2" 1 1.2
} -returnCodes error -result {ngspice: no value for q_end0}

test race-3.6 {a garbled q_end0 fails} -body {
    uctile::race::holds "q_end0 = 1.2.3" 1 1.2
} -returnCodes error -result {ngspice: q_end0 must be a finite decimal number, got "1.2.3"}

test race-3.7 {a q_end0 of inf, nan or one that overflows fails} -body {
    lmap value {inf -nan 1e400} {
        list [catch {uctile::race::holds "q_end0 = $value" 1 1.2} message] $message
    }
} -result {{1 {ngspice: q_end0 must be a finite decimal number, got "inf"}} {1 {ngspice: q_end0 must be a finite decimal number, got "-nan"}} {1 {ngspice: q_end0 must be a finite decimal number, got "1e400", which overflows to Inf}}}

test race-3.8 {each copy's Q is judged on its own, in the order of the copies} -body {
    uctile::race::holds "q_end2 = 0.5\nq_end0 = 1.1\nq_end1 = 1.19" 1 1.2 3
} -result {1 1 0}

test race-3.9 {a copy whose Q is missing fails} -body {
    uctile::race::holds "q_end0 = 1.1\nq_end2 = 1.1" 1 1.2 3
} -returnCodes error -result {ngspice: no value for q_end1}

puts "race.test: waveforms"
# Pair up the time and value of each point of a wave
proc points {wave key} {
    set pairs {}
    set wave [expr {$key eq "d" ? [lindex [dict get $wave data] 0] : [dict get $wave $key]}]
    foreach {time value} $wave {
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

test race-4.10 {each data edge has its own D wave, turning at its delay after the capture} -body {
    set wave [uctile::race::waveforms [case 1 rise 1 30] 0 1.2 {20 0 -142.5}]
    lmap data [dict get $wave data] {lrange $data end-3 end}
} -result {{2510.0 1.2 2530.0 0} {2490.0 1.2 2510.0 0} {2347.5 1.2 2367.5 0}}

test race-4.11 {a data edge of 980 ps either side is allowed and 981 ps is refused} -body {
    set case [case 0 rise 1 30]
    list [llength [dict get [uctile::race::waveforms $case 0 1.2 {980 -980}] data]] \
        [catch {uctile::race::waveforms $case 0 1.2 981} one] $one \
        [catch {uctile::race::waveforms $case 0 1.2 -981} two] $two
} -result {2 1 {race: a data edge of 981 ps after the capture is not within 980 ps of it} 1 {race: a data edge of -981 ps after the capture is not within 980 ps of it}}

test race-4.12 {a garbled data edge fails} -body {
    uctile::race::waveforms [case 1 rise 1 30] 0 1.2 {20 -1OO}
} -returnCodes error -result {race: the data edge must be a finite decimal number, got "-1OO"}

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
    regexp -line -inline {^Xdut.*$} [uctile::race::deck $setup [case 1 rise 1 30] 10]
} -result {{Xdut0 vss q0 d0 ckn ckp vdd uctile_dff}}

# Hold limits of every case, as the bench passes them to its workers
set hold_setup [dict create header h.spice netlist n.spice cell uctile_dff \
    order {VSS Q D CKN CKP VDD} vdd 1.2 \
    hold_ps [dict create {*}[concat {*}[lmap case [uctile::race::cases] {list [uctile::race::name $case] -142.5}]]]]

test race-5.13 {with hold limits the deck holds three copies on shared clocks, each with its own D, Q, load and measure} -body {
    set deck [uctile::race::deck $hold_setup [case 1 rise 1 30] 10]
    list [regexp -all -line -inline {^(?:X|Cload|Vd|Vck|meas).*$} $deck] \
        [regexp -all -line {pwl\(.* 2347\.500p 1\.2 2367\.500p 0\)$} $deck]
} -result [list [list \
    {Vckp ckp 0 pwl(0.000p 0 475.000p 0 525.000p 1.2 1475.000p 1.2 1525.000p 0 2475.000p 0 2525.000p 1.2 3475.000p 1.2 3525.000p 0 4475.000p 0 4525.000p 1.2 5475.000p 1.2 5525.000p 0)} \
    {Vckn ckn 0 pwl(0.000p 1.2 475.000p 1.2 525.000p 0 1475.000p 0 1525.000p 1.2 2485.000p 1.2 2535.000p 0 3475.000p 0 3525.000p 1.2 4475.000p 1.2 4525.000p 0 5475.000p 0 5525.000p 1.2)} \
    {Vd0 d0 0 pwl(0.000p 0 1490.000p 0 1510.000p 1.2 2510.000p 1.2 2530.000p 0)} \
    {Xdut0 vss q0 d0 ckn ckp vdd uctile_dff} {Cload0 q0 0 5f} \
    {Vd1 d1 0 pwl(0.000p 0 1490.000p 0 1510.000p 1.2 2490.000p 1.2 2510.000p 0)} \
    {Xdut1 vss q1 d1 ckn ckp vdd uctile_dff} {Cload1 q1 0 5f} \
    {Vd2 d2 0 pwl(0.000p 0 1490.000p 0 1510.000p 1.2 2347.500p 1.2 2367.500p 0)} \
    {Xdut2 vss q2 d2 ckn ckp vdd uctile_dff} {Cload2 q2 0 5f} \
    {meas tran q_end0 find v(q0) at=4400.0p} {meas tran q_end1 find v(q1) at=4400.0p} \
    {meas tran q_end2 find v(q2) at=4400.0p}] 1]

test race-5.14 {a setup without the hold limit of a case fails} -body {
    uctile::race::deck [dict replace $hold_setup hold_ps {}] [case 1 rise 1 30] 10
} -returnCodes error -result {race: the setup has no hold limit for case d1_rise_late_30ps}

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

# Result lines of every copy, with the data edge of each
set entries [uctile::race::entries $hold_setup]
proc copy_lines {names} {
    join [lmap name $names {
        set delay [expr {[string match *_at_hold $name] ? -142.5 : [string match *_at_0ps $name] ? 0 : 20}]
        list result $name [dict replace [result found 100] data_ps $delay]
    }] \n
}

test race-5.15 {the copies of every case are named by their data edge, in the order of the cases} -body {
    list [llength $entries] [lrange $entries 0 3]
} -result {48 {d1_rise_late_30ps d1_rise_late_30ps_at_0ps d1_rise_late_30ps_at_hold d0_rise_late_30ps}}

test race-5.16 {every copy's result is read, in order, with its data edge} -body {
    set results [uctile::race::read_results [copy_lines [lreverse $entries]] $entries]
    list [expr {[dict keys $results] eq $entries}] [dict get $results d0_fall_early_150ps_at_hold data_ps]
} -result {1 -142.5}

test race-5.17 {a missing copy fails} -body {
    uctile::race::read_results [copy_lines [lsearch -all -inline -not $entries d1_fall_late_150ps_at_hold]] $entries
} -returnCodes error -result {race: no result for case d1_fall_late_150ps_at_hold}

test race-5.18 {a garbled data edge fails} -body {
    uctile::race::read_results [string map {{data_ps -142.5} {data_ps -142,5}} [copy_lines $entries]] $entries
} -returnCodes error -result {race: data_ps of case d1_rise_late_30ps_at_hold must be a finite decimal number, got "-142,5"}

test race-5.19 {a result without its data edge fails} -body {
    uctile::race::read_results [string map {{ data_ps 0} {}} [copy_lines $entries]] $entries
} -returnCodes error -result {race: case d1_rise_late_30ps_at_0ps has no data_ps}

test race-5.20 {a garbled copy line fails} -body {
    uctile::race::read_results "[copy_lines $entries]\nresult d1_rise_late_30ps_at_hold \{found" $entries
} -returnCodes error -match glob -result {race: garbled result line*}

test race-5.21 {a copy the setup does not name fails} -body {
    uctile::race::read_results [copy_lines $entries] [lmap case [uctile::race::cases] {uctile::race::name $case}]
} -returnCodes error -result {race: result for an unknown case 'd1_rise_late_30ps_at_0ps'}

puts "race.test: hold limits from the Liberty"
# A Liberty of one flip-flop whose hold tables are planes, so that any
# interpolation between their points is exact: the rising table is
# -0.1 less both transitions and the falling one -0.05 less both
proc plane {offset} {
    set rows {}
    foreach clock {0.01 0.06 0.15} {
        lappend rows "\"[join [lmap data {0.01 0.1 0.3} {format %.2f [expr {$offset - $clock - $data}]}] {, }]\""
    }
    join $rows ", "
}
set liberty [string map [list @RISE@ [plane -0.1] @FALL@ [plane -0.05]] {library (fake) {
  time_unit : "1ns";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.06, 0.15");
    index_2 ("0.01, 0.1, 0.3");
  }
  cell (uctile_dff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CKP";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.06, 0.15");
          index_2 ("0.01, 0.1, 0.3");
          values (@RISE@);
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.06, 0.15");
          index_2 ("0.01, 0.1, 0.3");
          values (@FALL@);
        }
      }
    }
  }
}}]

proc table {values} {
    dict create variables {related_pin_transition constrained_pin_transition} \
        index {{0.01 0.06 0.15} {0.01 0.1 0.3}} values $values
}
set table [table {{-0.25 -0.29 -0.35} {-0.26 -0.3 -0.36} {-0.29 -0.33 -0.38}}]

test race-10.1 {the table's own entries are taken exactly at its grid points} -body {
    lmap {clock data} {0.01 0.01 0.06 0.1 0.15 0.3 0.15 0.01 0.01 0.3} {
        uctile::race::interpolate $table $clock $data
    }
} -result {-0.25 -0.3 -0.38 -0.29 -0.35}

test race-10.2 {between grid points the four around are weighted bilinearly} -body {
    lmap {clock data} {0.035 0.055 0.06 0.2 0.105 0.1 0.03 0.012} {
        format %.6f [uctile::race::interpolate $table $clock $data]
    }
} -result {-0.275000 -0.330000 -0.315000 -0.254889}

test race-10.3 {a point just outside either index is refused, not extrapolated} -body {
    lmap {clock data} {0.0099 0.01 0.1501 0.01 0.01 0.0099 0.15 0.3001} {
        list [catch {uctile::race::interpolate $table $clock $data hold} message] $message
    }
} -result {{1 {race: the CKP transition of 0.0099 ns is outside the hold index, 0.01 to 0.15 ns, and is not extrapolated}} {1 {race: the CKP transition of 0.1501 ns is outside the hold index, 0.01 to 0.15 ns, and is not extrapolated}} {1 {race: the D transition of 0.0099 ns is outside the hold index, 0.01 to 0.3 ns, and is not extrapolated}} {1 {race: the D transition of 0.3001 ns is outside the hold index, 0.01 to 0.3 ns, and is not extrapolated}}}

test race-10.4 {a table whose variables are swapped is refused} -body {
    uctile::race::interpolate [dict replace $table variables {constrained_pin_transition related_pin_transition}] 0.03 0.012 hold
} -returnCodes error -result {race: the hold has variables 'constrained_pin_transition related_pin_transition', expected 'related_pin_transition constrained_pin_transition'}

test race-10.5 {an index that does not rise is refused} -body {
    uctile::race::interpolate [dict replace $table index {{0.01 0.06 0.06} {0.01 0.1 0.3}}] 0.03 0.012 hold
} -returnCodes error -result {race: the hold index of the CKP transition does not rise: 0.01, 0.06, 0.06}

proc hold_of {limits name} {
    format %.3f [dict get $limits $name hold_ps]
}

test race-10.6 {each case takes the table of the way D turns, at its spine edge and a 12 ps D edge} -body {
    set limits [uctile::race::hold_limits $liberty uctile_dff]
    list [dict size $limits] [hold_of $limits d1_rise_late_30ps] [hold_of $limits d0_rise_late_30ps] \
        [hold_of $limits d1_fall_early_150ps] [hold_of $limits d0_fall_early_150ps] \
        [dict remove [dict get $limits d1_rise_late_30ps] hold_ps]
} -result {16 -92.000 -142.000 -212.000 -262.000 {table fall_constraint ckp_ns 0.03 d_ns 0.012}}

test race-10.7 {a garbled table entry is refused} -body {
    uctile::race::hold_limits [string map {-0.55 -0.5x5} $liberty] uctile_dff
} -returnCodes error -result {specify: cell uctile_dff pin D hold_rising from CKP rise_constraint values must be a finite decimal number, got "-0.5x5"}

test race-10.8 {a missing table is refused} -body {
    regsub {fall_constraint \(constraint_template_3x3\) \{[^\}]*\}} $liberty {} cut
    uctile::race::hold_limits $cut uctile_dff
} -returnCodes error -result {race: cell uctile_dff pin D hold_rising from CKP has 0 fall_constraint tables}

test race-10.9 {a missing pin, hold group or cell is refused} -body {
    list [catch {uctile::race::hold_limits [string map {{pin (D)} {pin (DX)}} $liberty] uctile_dff} one] $one \
        [catch {uctile::race::hold_limits [string map {hold_rising hold_falling} $liberty] uctile_dff} two] $two \
        [catch {uctile::race::hold_limits $liberty uctile_dff_tg} three] $three
} -result {1 {specify: cell uctile_dff has 0 pin groups named D} 1 {specify: pin D has 0 hold_rising timing groups from CKP} 1 {specify: library fake has 0 cell groups named uctile_dff_tg}}

test race-10.10 {a library in ps or with 10 to 90 % transitions is refused} -body {
    list [catch {uctile::race::hold_limits [string map {{"1ns"} {"1ps"}} $liberty] uctile_dff} one] $one \
        [catch {uctile::race::hold_limits [string map {{upper_threshold_pct_rise : 80} {upper_threshold_pct_rise : 90}} $liberty] uctile_dff} two] $two \
        [catch {uctile::race::hold_limits [string map {{  slew_derate_from_library : 1;} {}} $liberty] uctile_dff} three] $three
} -result {1 {race: the library's time_unit is 1ps, where the bench needs 1ns} 1 {race: the library's slew_upper_threshold_pct_rise is 90, where the bench needs 80} 1 {specify: library fake has no slew_derate_from_library}}

test race-10.11 {a hold limit of 980 ps before the edge is taken and one of 981 ps is refused} -body {
    set flat [regsub -all {values \([^)]*\)} $liberty {values ("-0.98, -0.98, -0.98", "-0.98, -0.98, -0.98", "-0.98, -0.98, -0.98")}]
    list [hold_of [uctile::race::hold_limits $flat uctile_dff] d1_rise_late_30ps] \
        [catch {uctile::race::hold_limits [string map {-0.98 -0.981} $flat] uctile_dff} message] $message
} -result {-980.000 1 {race: a data edge of -981.0 ps after the capture is not within 980 ps of it}}

test race-10.12 {an unknown corner is refused} -body {
    uctile::race::limits nocorner uctile_dff
} -returnCodes error -result {race: unknown corner 'nocorner', expected one of typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C}

test race-10.13 {a missing Liberty is refused} -body {
    uctile::race::limits typ_1p20V_25C uctile_dff [file join $scratch nolib]
} -returnCodes error -result "race: there is no readable Liberty for corner typ_1p20V_25C at [file join $scratch nolib uctile_typ_1p20V_25C.lib]"

test race-10.14 {a Liberty that cannot be read as one is refused, naming it} -body {
    file mkdir [file join $scratch badlib]
    set path [file join $scratch badlib uctile_typ_1p20V_25C.lib]
    set channel [open $path w]
    puts $channel "library (fake) \{\n  time_unit : \"1ns\";"
    close $channel
    uctile::race::limits typ_1p20V_25C uctile_dff [file dirname $path]
} -returnCodes error -result "race: cannot take the hold limits of uctile_dff from $scratch/badlib/uctile_typ_1p20V_25C.lib: specify: the library group opened on line 1 is not closed"

test race-10.15 {the committed Liberty of every corner gives a hold limit for every case} -body {
    lmap corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
        dict size [uctile::race::limits $corner uctile_dff]
    }
} -result {16 16 16}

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

test race-6.4 {three copies in one transient: the 20 ps copy agrees with the slice alone at 80 and 240 ps} -body {
    set three [dict replace $setup hold_ps [dict create d1_rise_late_150ps -150 d0_rise_late_150ps -230] \
        folder [file join $scratch three]]
    set copies [list [uctile::race::probe $three [case 1 rise 1 150] 80] \
        [uctile::race::probe $three [case 1 rise 1 150] 240]]
    list [llength [lindex $copies 0]] [llength [lindex $copies 1]] [lmap held $copies {lindex $held 0}]
} -result {3 3 {1 0}}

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

# The corner names the Liberty of the hold limits, so it is checked with
# the other settings
set number 18
foreach {changes message} {
    {SIGNOFF_CORNER unset} {race: SIGNOFF_CORNER is not set}
    {SIGNOFF_CORNER nocorner} {race: unknown corner 'nocorner', expected one of typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C}
    {SIGNOFF_CORNER {}} {race: unknown corner '', expected one of typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C}
} {
    incr number
    test race-9.$number "the bench refuses [list $changes], naming it, with no worker started" -body {
        set folder [file join $scratch refused_$number]
        lassign [run_bench $folder $changes] code printed
        list $code $printed [contents $folder]
    } -result [list 1 $message {sentinel sentinel}]
}

puts "race.test: the bench on the schematic"
lassign [bench [file join $scratch bench] $header $netlist] status printed
puts $printed

test race-7.1 {the bench ends well and prints every figure} -body {
    set figures [uctile::ngspice::measures $printed {margin_ps failing_cases confirm_hold confirm_flip
        margin_data_edges_ps failing_data_edge_cases}]
    list $status [dict get $figures failing_cases] [dict get $figures confirm_hold] [dict get $figures confirm_flip] \
        [regexp {^\d+\.0$} [dict get $figures margin_data_edges_ps]] \
        [regexp {^\d+\.0$} [dict get $figures failing_data_edge_cases]]
} -result {0 0.0 1.0 1.0 1 1}

test race-7.2 {the margin is that of the least case in the log} -body {
    regexp -line {^race: least margin set by (\S+)$} $printed -> least
    regexp -line "^race: $least found margin (\\d+) ps" $printed -> margin
    expr {$margin == [dict get [uctile::ngspice::measures $printed margin_ps] margin_ps]}
} -result 1

test race-7.8 {the data-edge margin is that of the least copy at 0 ps or the hold limit in the log, or 0 with a failure} -body {
    regexp -line {^race: least margin over the data edges at 0 ps and the hold limit set by (\S+)$} $printed -> least
    regexp -line "^race: $least (\\S+) margin (\\d+) ps" $printed -> result margin
    set figures [uctile::ngspice::measures $printed {margin_data_edges_ps failing_data_edge_cases}]
    set failing [regexp -all -line {^race: \S+_at_(?:0ps|hold) fails } $printed]
    list [string match *_at_* $least] \
        [expr {$failing == [dict get $figures failing_data_edge_cases]}] \
        [expr {($failing ? 0 : $margin) == [dict get $figures margin_data_edges_ps]}]
} -result {1 1 1}

test race-7.9 {every case is reported at its three data edges, with the hold limit of the committed Liberty} -body {
    set limits [uctile::race::limits typ_1p20V_25C uctile_dff]
    set wrong 0
    dict for {name limit} $limits {
        set hold [format %.1f [dict get $limit hold_ps]]
        if {![regexp -line "^race: $name hold limit $hold ps, \\S+_constraint at CKP" $printed]
                || ![regexp -line "^race: ${name}_at_hold \\S+ margin .* D at $hold ps" $printed]
                || ![regexp -line "^race: ${name}_at_0ps \\S+ margin .* D at 0.0 ps" $printed]
                || ![regexp -line "^race: $name \\S+ margin .* D at 20.0 ps" $printed]} {
            incr wrong
        }
    }
    list [dict size $limits] $wrong
} -result {16 0}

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

test race-8.2 {the race_margin_data_edges row follows race_margin, at twice the template's skew bound} -body {
    if {![regexp {name = "race_margin"[^\[]*\[\[spec\]\]\s+name = "race_margin_data_edges"\s+figure = "race.margin_data_edges_ps"\s+min = (\d+)\s+unit = "ps"} $text -> least]} {
        error "signoff/uctile.toml has no race_margin_data_edges row with a min after race_margin"
    }
    expr {$least == 2 * [uctile::template::get race_skew_bound_ps]}
} -result 1

removeDirectory race_scratch
cleanupTests
