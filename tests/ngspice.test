# Ngspice runner tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]

set scratch [makeDirectory ngspice_scratch]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

puts "ngspice.test: reading measures"
test ngspice-1.1 {a value is read by name, with ngspice's trailing words} -body {
    uctile::ngspice::measures "q_a                 =  -1.5e-15 from=  0.00000e+00 to=  1.00000e-08\nq_b = 2e-16" {q_a q_b}
} -result {q_a -1.5e-15 q_b 2e-16}

test ngspice-1.2 {a missing name fails} -body {
    uctile::ngspice::measures "q_a = -1.5e-15" {q_a q_b}
} -returnCodes error -result {ngspice: no value for q_b}

test ngspice-1.3 {a value that is a word fails} -body {
    uctile::ngspice::measures "q_a = abc" {q_a}
} -returnCodes error -result {ngspice: q_a is not a number: 'abc'}

test ngspice-1.4 {a value of nan fails} -body {
    uctile::ngspice::measures "q_a = nan" {q_a}
} -returnCodes error -result {ngspice: q_a is not a number: 'nan'}

test ngspice-1.5 {a name printed twice fails} -body {
    uctile::ngspice::measures "q_a = 1e-15\nq_b = 2e-15\nq_a = 1e-15" {q_a q_b}
} -returnCodes error -result {ngspice: q_a was printed 2 times}

test ngspice-1.6 {a name that begins another is read apart from it, the short one first} -body {
    uctile::ngspice::measures "q = 1e-15\nq_total = 3e-15" {q q_total}
} -result {q 1e-15 q_total 3e-15}

test ngspice-1.7 {a name that begins another is read apart from it, the long one first} -body {
    uctile::ngspice::measures "q_total = 3e-15\nq = 1e-15" {q q_total}
} -result {q 1e-15 q_total 3e-15}

test ngspice-1.8 {a value on the line after the name is not read} -body {
    uctile::ngspice::measures "q_a =\n1.5e-15" {q_a}
} -returnCodes error -result {ngspice: no value for q_a}

test ngspice-1.9 {a value after the name and blanks on the same line is read} -body {
    uctile::ngspice::measures "  q_a\t=\t1.5e-15" {q_a}
} -result {q_a 1.5e-15}

puts "ngspice.test: CDL for ngspice"
test ngspice-4.1 {kit MOS cards become subcircuit calls, other lines stay} -body {
    uctile::ngspice::cdl_to_spice [join {
        ".SUBCKT inv A Y VDD VSS"
        "*.PININFO A:I Y:O"
        "MN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1"
        "mp1 Y A VDD VDD SG13_LV_PMOS w=0.30u l=0.13u"
        "+ ng=1"
        ".ENDS inv"
    } \n]
} -result [join {
    ".SUBCKT inv A Y VDD VSS"
    "*.PININFO A:I Y:O"
    "XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1"
    "Xmp1 Y A VDD VDD SG13_LV_PMOS w=0.30u l=0.13u"
    "+ ng=1"
    ".ENDS inv"
} \n]

test ngspice-4.2 {a MOS card of another model fails} -body {
    uctile::ngspice::cdl_to_spice "MN1 Y A VSS VSS nfet_01v8 w=1u l=0.15u"
} -returnCodes error -match glob -result {ngspice: 'nfet_01v8' is not one of the kit's MOS devices*}

test ngspice-4.3 {a MOS card without its model fails} -body {
    uctile::ngspice::cdl_to_spice "MN1 Y A VSS VSS"
} -returnCodes error -result {ngspice: a MOS card needs a name, four nets and a model: 'MN1 Y A VSS VSS'}

puts "ngspice.test: corner headers"
foreach {corner process vdd temp extreme} {
    typ_1p20V_25C   tt 1.2  25  typ
    slow_1p08V_125C ss 1.08 125 wcs
    fast_1p32V_m40C ff 1.32 -40 bcs
} {
    test ngspice-2.$corner "$corner has its process section, supply and temperature" -body {
        set lines [split [uctile::ngspice::header $corner] \n]
        list \
            [expr {".lib [file join $models cornerMOSlv.lib] mos_$process" in $lines}] \
            [expr {".lib [file join $models cornerRES.lib] res_$extreme" in $lines}] \
            [expr {".param vdd=$vdd" in $lines}] \
            [expr {".temp $temp" in $lines}]
    } -result {1 1 1 1}
}

test ngspice-2.unknown {an unknown corner fails} -body {
    uctile::ngspice::header nocorner
} -returnCodes error -match glob -result {ngspice: unknown corner 'nocorner', expected one of typ_1p20V_25C, *}

# Drive an inverter of kit devices with one edge and time its output fall.
# The shell's PDK is set to another kit to check that the run sets its own.
proc inverter {measure} {
    join [list "* inverter" [uctile::ngspice::header typ_1p20V_25C] \
        "Vdd vdd 0 1.2" \
        "Vin in 0 pulse(0 1.2 100p 20p 20p 400p 1n)" \
        "Xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u" \
        "Xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u" \
        "Cload out 0 2f" \
        ".control" "tran 1p 1n" $measure ".endc" ".end"] \n
}

puts "ngspice.test: an inverter in ngspice"
test ngspice-3.1 {a run returns the measure, whatever PDK the shell names} -setup {
    set saved [array get ::env PDK]
    set ::env(PDK) sky130A
} -body {
    set output [uctile::ngspice::run [file join $scratch good] inverter \
        [inverter "meas tran t_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1"]]
    set fall [dict get [uctile::ngspice::measures $output t_fall] t_fall]
    expr {$fall > 1e-12 && $fall < 100e-12}
} -cleanup {
    unset ::env(PDK)
    array set ::env $saved
} -result 1

test ngspice-3.2 {the run folder holds the start-up file, the deck and the output} -body {
    lmap name {.spiceinit inverter.spice inverter.out} {file exists [file join $scratch good $name]}
} -result {1 1 1}

test ngspice-3.3 {a failing measure fails the run, back in the folder it started from} -body {
    set here [pwd]
    set status [catch {uctile::ngspice::run [file join $scratch failing] inverter \
        [inverter "meas tran t_never when v(out)=5 cross=1"]} message]
    list $status [string match "*reported 'Error: measure*t_never*" $message] [expr {[pwd] eq $here}]
} -result {1 1 1}

puts "ngspice.test: decks in parallel"
test ngspice-4.1 {parallel runs return every output by name, each from its own folder} -body {
    set jobs {}
    foreach load {2f 8f 4f} {
        set deck [string map [list "Cload out 0 2f" "Cload out 0 $load"] \
            [inverter "meas tran t_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1"]]
        lappend jobs [list [file join $scratch parallel_$load] load_$load $deck]
    }
    set outputs [uctile::ngspice::run_all $jobs 2]
    set falls [lmap name {load_2f load_4f load_8f} {
        dict get [uctile::ngspice::measures [dict get $outputs $name] t_fall] t_fall
    }]
    list [lsort [dict keys $outputs]] [expr {[lindex $falls 0] < [lindex $falls 1] && [lindex $falls 1] < [lindex $falls 2]}]
} -result {{load_2f load_4f load_8f} 1}

test ngspice-4.2 {one failing run fails the whole call} -body {
    set jobs [list \
        [list [file join $scratch pool_good] good [inverter "meas tran t_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1"]] \
        [list [file join $scratch pool_bad] bad [inverter "meas tran t_never when v(out)=5 cross=1"]]]
    list [catch {uctile::ngspice::run_all $jobs 2} message] [string match "*bad.spice reported 'Error: measure*" $message]
} -result {1 1}

test ngspice-4.3 {two jobs of one name are refused} -body {
    uctile::ngspice::run_all [list [list a same x] [list b same y]] 2
} -returnCodes error -result {ngspice: two jobs are named same}

test ngspice-4.5 {two jobs in one run folder are refused} -body {
    uctile::ngspice::run_all [list [list [file join $scratch shared] a x] [list [file join $scratch shared] b y]] 2
} -returnCodes error -match glob -result {ngspice: two jobs share the run folder */shared}

test ngspice-4.4 {no parallel runs at all is refused} -body {
    uctile::ngspice::run_all {} 0
} -returnCodes error -result {ngspice: the number of parallel runs must be a whole number of at least 1, got '0'}

removeDirectory ngspice_scratch
cleanupTests
