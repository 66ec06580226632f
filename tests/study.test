# Unit-device study tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study unit_device.tcl]
namespace import uctile::study::*

set scratch [makeDirectory study_scratch]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc row {cell figure miss} {
    dict create cell $cell figure $figure predicted 1.0 measured 1.0 miss $miss
}

puts "study.test: miss arithmetic"
test study-1.1 {a prediction above the measurement gives a positive miss} -body {
    uctile::drain_bench::miss 1.1 1.0
} -match glob -result {10.0000*}

test study-1.2 {a prediction below gives a negative miss} -body {
    format %.3f [uctile::drain_bench::miss 0.5 1.0]
} -result -50.000

test study-1.3 {a measurement of zero fails} -body {
    uctile::drain_bench::miss 1.0 0
} -returnCodes error -result {miss: the measured value must be greater than 0, got 0}

test study-1.4 {a garbled value fails} -body {
    uctile::drain_bench::miss 1.0 x1
} -returnCodes error -result {miss: the measured value must be a finite decimal number, got "x1"}

test study-1.5 {a prediction of NaN or Inf fails, and a measurement just above zero is taken} -body {
    list [catch {uctile::drain_bench::miss NaN 1.0} one] $one [catch {uctile::drain_bench::miss 1.0 Inf} two] $two \
        [format %.1f [uctile::drain_bench::miss 2e-300 1e-300]]
} -result {1 {miss: the predicted value must be a finite decimal number, got "NaN"} 1 {miss: the measured value must be a finite decimal number, got "Inf"} 100.0}

puts "study.test: misses at and past the limit"
test study-2.1 {a miss at the limit is not listed, one just past is} -body {
    lmap row [misses [list [row a ad_um2 10.0] [row b ad_um2 10.01] [row c pd_um -10.01]] 10.0] {
        dict get $row cell
    }
} -result {b c}

test study-2.2 {misses come worst first, in either input order} -body {
    set one [misses [list [row a pd_um 12.0] [row b pd_um -30.0]] 10.0]
    set two [misses [list [row b pd_um -30.0] [row a pd_um 12.0]] 10.0]
    list [lmap row $one {dict get $row cell}] [lmap row $two {dict get $row cell}]
} -result {{b a} {b a}}

puts "study.test: pending rows"
test study-3.1 {a miss without its study row is reported} -body {
    set path [write pending "# open items\nstudy:a:pd_um  12 % over\nplan:x  not built yet\n"]
    unlisted [list [row a pd_um 12.0] [row b ad_um2 15.0]] [pending_keys $path]
} -result {study:b:ad_um2}

test study-3.2 {a row with no reason fails} -body {
    pending_keys [write garbled "study:a:pd_um\n"]
} -returnCodes error -match glob -result {*row without a key and a reason*}

test study-3.3 {a missing pending list fails} -body {
    pending_keys [file join $scratch absent]
} -returnCodes error -match glob -result {cannot read pending list*}

puts "study.test: cell sizes"
test study-4.1 {a size file is read} -body {
    read_size [write good.size "width_um 2.88 height_um 2.03\n"]
} -result {width_um 2.88 height_um 2.03}

test study-4.2 {a missing size file fails} -body {
    read_size [file join $scratch absent.size]
} -returnCodes error -match glob -result {cannot read cell size*}

test study-4.3 {a garbled size file fails} -body {
    read_size [write garbled.size "width_um 2.88 height 2.03\n"]
} -returnCodes error -match glob -result {*expected 'width_um W height_um H'*}

test study-4.4 {a size of zero fails} -body {
    read_size [write zero.size "width_um 0 height_um 2.03\n"]
} -returnCodes error -match glob -result {*/zero.size: width_um must be greater than 0, got 0}

test study-4.5 {a size that overflows, is Inf or has a leading zero fails} -body {
    lmap text {"width_um 2.88 height_um 1e400" "width_um Inf height_um 2.03" "width_um 02 height_um 2.03"} {
        list [catch {read_size [write bad.size $text]} message] [regsub {^.*/bad.size: } $message {}]
    }
} -result {{1 {height_um must be a finite decimal number, got "1e400", which overflows to Inf}} {1 {width_um must be a finite decimal number, got "Inf"}} {1 {width_um must be a finite decimal number, got "02", whose leading zero Tcl reads as octal}}}

puts "study.test: one cell against a hand calculation"
# Two fingers of w 0.5 at d 0.11: the drain strip is 0.38 wide, so
# AD = 0.5 x 0.19 x 2 = 0.19 um2 and PD = 2 x (0.5 + 0.38) = 1.76 um.
test study-5.1 {compare sums the drain net and forms the area} -body {
    set path [write one.spice [join {
        "* one unit"
        ".subckt one G D VSS"
        "X0 D G VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.1p ps=1.2u w=0.5u l=0.13u"
        "X1 VSS G D VSS sg13_lv_nmos ad=0.1p pd=1.2u as=95f ps=0.88u w=0.5u l=0.13u"
        ".ends one"
    } \n]]
    set prediction {area_um2 4.0 ad_um2 0.19 pd_um 1.6}
    set rows [compare one $prediction [uctile::extraction::read_netlist $path] {width_um 2.0 height_um 2.0}]
    lmap row $rows {format "%s %.3f %.2f" [dict get $row figure] [dict get $row measured] [expr {round(100 * [dict get $row miss]) / 100.0}]}
} -result {{area_um2 4.000 0.00} {ad_um2 0.190 0.00} {pd_um 1.760 -9.09}}

puts "study.test: bench figures"
test study-6.1 {figures are read by name} -body {
    read_figures [write bench.log "drain_cap: simulating\ncdrain_ff = 2.48\nmiss_pct = -0.35\n"] {miss_pct cdrain_ff}
} -result {miss_pct -0.35 cdrain_ff 2.48}

test study-6.2 {a missing figure fails} -body {
    read_figures [write short.log "cdrain_ff = 2.48\n"] {cdrain_ff cwire_ff}
} -returnCodes error -match glob -result {*no figure cwire_ff}

test study-6.3 {a garbled figure fails} -body {
    read_figures [write garbled.log "cdrain_ff = nan(x)\n"] {cdrain_ff}
} -returnCodes error -match glob -result {*/garbled.log: cdrain_ff must be a finite decimal number, got "nan(x)"}

test study-6.5 {a figure of inf or one that overflows fails} -body {
    lmap value {inf -1e400} {
        list [catch {read_figures [write bad.log "cdrain_ff = $value\n"] {cdrain_ff}} message] [regsub {^.*/bad.log: } $message {}]
    }
} -result {{1 {cdrain_ff must be a finite decimal number, got "inf"}} {1 {cdrain_ff must be a finite decimal number, got "-1e400", which overflows to Inf}}}

test study-6.4 {a missing bench output fails} -body {
    read_figures [file join $scratch absent.log] {cdrain_ff}
} -returnCodes error -match glob -result {cannot read bench output*}

puts "study.test: drain wiring rows"
proc wiring {cell predicted measured} {
    wiring_row $cell [dict create wiring_predicted_ff $predicted wiring_ff $measured]
}

test study-7.1 {a wiring row carries its miss and its pending key} -body {
    set row [wiring uctile_ckdrv_finger_x1_n 0.1076 0.2423]
    list [dict get $row key] [format %.1f [dict get $row miss]]
} -result {study:wiring:uctile_ckdrv_finger_x1_n -55.6}

test study-7.2 {wiring misses just past 10 % on either side are listed, worst first, in either order} -body {
    set rows [list [wiring a 1.099 1.0] [wiring b 1.101 1.0] [wiring c 0.901 1.0] [wiring d 0.88 1.0] [wiring e 1.5 1.0]]
    list [lmap row [misses $rows 10.0] {dict get $row cell}] \
        [lmap row [misses [lreverse $rows] 10.0] {dict get $row cell}]
} -result {{e d b} {e d b}}

test study-7.3 {a wiring miss needs its study:wiring row on the pending list} -body {
    set path [write wiring_pending "study:wiring:b  predicted 1.101 fF, extracted 1.0 fF\nstudy:b:wiring_ff  not this key\n"]
    unlisted [misses [list [wiring b 1.101 1.0] [wiring d 0.899 1.0]] 10.0] [pending_keys $path]
} -result {study:wiring:d}

test study-7.4 {a garbled wiring figure fails} -body {
    wiring a 0.1 x0.2
} -returnCodes error -result {miss: the measured value must be a finite decimal number, got "x0.2"}

puts "study.test: cells of the drain-capacitance benches"
test study-8.1 {the cells are read from the benches' commands, in order} -body {
    drain_bench_cells [write benches.toml [join {
        {[[bench]]} {name = "drain_cap_b"} {command = "tclsh benches/drain_cap.tcl uctile_b"}
        {[[bench]]} {name = "clock_edge"} {command = "tclsh benches/clock_edge.tcl uctile_dff"}
        {[[bench]]} {name = "drain_cap_a"} {command = "tclsh benches/drain_cap.tcl uctile_a"}
    } \n]]
} -result {uctile_b uctile_a}

test study-8.2 {a configuration without such a bench fails} -body {
    drain_bench_cells [write none.toml "\[\[bench\]\]\nname = \"clock_edge\"\n"]
} -returnCodes error -match glob -result {*no bench runs benches/drain_cap.tcl}

test study-8.3 {a missing configuration fails} -body {
    drain_bench_cells [file join $scratch absent.toml]
} -returnCodes error -match glob -result {cannot read signoff configuration*}

puts "study.test: the commit that a report names"
test study-9.1 {a clean tree gives the commit, a changed source adds a mark, a rewritten report does not} -body {
    set repository [file join $scratch repository]
    file mkdir [file join $repository reports]
    foreach path {file.txt reports/a.md} {
        set channel [open [file join $repository $path] w]
        puts $channel one
        close $channel
    }
    exec git -C $repository init -q
    exec git -C $repository add file.txt reports/a.md
    exec git -C $repository -c user.name=uctile -c user.email=uctile@invalid commit -q -m one
    set clean [uctile::report::commit_label $repository reports/a.md]
    set channel [open [file join $repository reports a.md] w]
    puts $channel two
    close $channel
    set report_only [uctile::report::commit_label $repository reports/a.md]
    set channel [open [file join $repository file.txt] w]
    puts $channel two
    close $channel
    set changed [uctile::report::commit_label $repository reports/a.md]
    list [regexp {^[0-9a-f]{7,}$} $clean] [expr {$report_only eq $clean}] [expr {$changed eq "$clean + changes"}]
} -result {1 1 1}

removeDirectory study_scratch
cleanupTests
