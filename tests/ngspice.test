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
} -returnCodes error -result {ngspice: q_a must be a finite decimal number, got "abc"}

test ngspice-1.4 {a value of nan fails} -body {
    uctile::ngspice::measures "q_a = nan" {q_a}
} -returnCodes error -result {ngspice: q_a must be a finite decimal number, got "nan"}

test ngspice-1.10 {a value of inf, -inf or one that overflows or underflows fails} -body {
    lmap value {inf -inf 1e400 -1e400 1e-400} {
        list [catch {uctile::ngspice::measures "q_a = $value" {q_a}} message] $message
    }
} -result {{1 {ngspice: q_a must be a finite decimal number, got "inf"}} {1 {ngspice: q_a must be a finite decimal number, got "-inf"}} {1 {ngspice: q_a must be a finite decimal number, got "1e400", which overflows to Inf}} {1 {ngspice: q_a must be a finite decimal number, got "-1e400", which overflows to Inf}} {1 {ngspice: q_a must be a finite decimal number, got "1e-400", which underflows to 0}}}

test ngspice-1.11 {the largest and smallest doubles and a zero are read} -body {
    uctile::ngspice::measures "q_a = 1.7976931348623157e308\nq_b = -2.2250738585072014e-308\nq_c = 0.00000e+00" {q_a q_b q_c}
} -result {q_a 1.7976931348623157e+308 q_b -2.2250738585072014e-308 q_c 0.0}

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

# The reader keeps the last output it parsed; each output must still give
# its own values, and a name found in one must be missing from the other
test ngspice-1.10 {outputs read in turn each give their own values} -body {
    set first "q_a = 1e-15\nq_b = 2e-15"
    set second "q_a = 3e-15"
    list [uctile::ngspice::measures $first {q_a q_b}] [uctile::ngspice::measures $second {q_a}] \
        [uctile::ngspice::measures $first {q_a}] [catch {uctile::ngspice::measures $second {q_b}} message] $message
} -result {{q_a 1e-15 q_b 2e-15} {q_a 3e-15} {q_a 1e-15} 1 {ngspice: no value for q_b}}

test ngspice-1.11 {a line of words before the equals sign is no measure} -body {
    uctile::ngspice::measures "Error: measure q_a = 1e-15\nq_b = 2e-15" {q_a}
} -returnCodes error -result {ngspice: no value for q_a}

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

test ngspice-2.skewed {the skewed study corners take their own process sections} -body {
    lmap corner {fs_1p08V_125C sf_1p08V_125C} {
        expr {".lib [file join $models cornerMOSlv.lib] mos_[string range $corner 0 1]" in [split [uctile::ngspice::header $corner] \n]}
    }
} -result {1 1}

test ngspice-2.mismatch {mismatch takes the mismatch section of the MOS models only} -body {
    set lines [split [uctile::ngspice::header slow_1p08V_125C 1] \n]
    list [expr {".lib [file join $models cornerMOSlv.lib] mos_ss_mismatch" in $lines}] \
        [expr {".lib [file join $models cornerMOShv.lib] mos_ss" in $lines}]
} -result {1 1}

test ngspice-2.mismatch_garbled {a mismatch flag other than 0 or 1 fails} -body {
    uctile::ngspice::header typ_1p20V_25C yes
} -returnCodes error -result {ngspice: mismatch is 0 or 1, not 'yes'}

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
} -returnCodes error -result {ngspice: the number of parallel runs must be a whole number of at least 1, got "0"}

test ngspice-4.6 {a count of parallel runs that is not whole, overflows or has a leading zero is refused} -body {
    lmap count {1.5 Inf 02} {
        list [catch {uctile::ngspice::run_all {} $count} message] $message
    }
} -result {{1 {ngspice: the number of parallel runs must be a whole number of at least 1, got "1.5"}} {1 {ngspice: the number of parallel runs must be a whole number of at least 1, got "Inf"}} {1 {ngspice: the number of parallel runs must be a whole number of at least 1, got "02", whose leading zero Tcl reads as octal}}}

test ngspice-4.7 {a run whose kit start-up file is missing fails before its folder is made} -setup {
    set saved $uctile::ngspice::kit_init
    set uctile::ngspice::kit_init [file join $::env(PDK_ROOT) nokit libs.tech ngspice .spiceinit]
} -body {
    list [catch {uctile::ngspice::run [file join $scratch nokit] inverter x} message] \
        [string match "ngspice: cannot read the kit's start-up file: *" $message] \
        [file exists [file join $scratch nokit]]
} -cleanup {
    set uctile::ngspice::kit_init $saved
} -result {1 1 0}

puts "ngspice.test: signoff's settings"
# Set signoff's settings for one call, leaving out those given as unset
proc with_settings {changes script} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set folder [file join $::scratch settings]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* header"
    close $channel
    dict for {name value} [dict merge [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $header \
            SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] $changes] {
        if {$value ne "unset"} {
            set ::env($name) $value
        }
    }
    set status [catch {uplevel 1 $script} result]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -code $status $result
}

test ngspice-5.1 {the settings come back checked, with paths made absolute and the supply a number} -body {
    set here [pwd]
    cd $scratch
    set settings [with_settings {SIGNOFF_NETLIST settings/header.spice SIGNOFF_DIR settings SIGNOFF_VDD 1.08} {
        uctile::ngspice::settings bench
    }]
    cd $here
    list [dict get $settings vdd] [dict get $settings corner] \
        [expr {[dict get $settings netlist] eq [file join $scratch settings header.spice]}] \
        [expr {[dict get $settings folder] eq [file join $scratch settings]}]
} -result {1.08 unnamed 1 1}

test ngspice-5.2 {the corner is passed on} -body {
    dict get [with_settings {SIGNOFF_CORNER typ_1p20V_25C} {uctile::ngspice::settings bench}] corner
} -result typ_1p20V_25C

set number 2
foreach {changes message} {
    {SIGNOFF_HEADER unset} {bench: SIGNOFF_HEADER is not set}
    {SIGNOFF_DIR unset} {bench: SIGNOFF_DIR is not set}
    {SIGNOFF_VDD -0.001} {bench: SIGNOFF_VDD must be greater than 0, got -0.001}
    {SIGNOFF_VDD 1e-400} {bench: SIGNOFF_VDD must be a finite decimal number, got "1e-400", which underflows to 0}
    {SIGNOFF_VDD 01} {bench: SIGNOFF_VDD must be a finite decimal number, got "01", whose leading zero Tcl reads as octal}
    {SIGNOFF_VDD { 1.2}} {bench: SIGNOFF_VDD must be a finite decimal number, got " 1.2"}
    {SIGNOFF_HEADER {}} {bench: SIGNOFF_HEADER is empty}
    {SIGNOFF_DIR {}} {bench: SIGNOFF_DIR is empty}
} {
    incr number
    test ngspice-5.$number "the settings [list $changes] are refused" -body {
        with_settings $changes {uctile::ngspice::settings bench}
    } -returnCodes error -result $message
}

test ngspice-5.11 {a header that is a folder, and a run folder that is a file, are refused} -body {
    set folder [file join $scratch settings]
    list [catch {with_settings [list SIGNOFF_HEADER $folder] {uctile::ngspice::settings bench}} one] $one \
        [catch {with_settings [list SIGNOFF_DIR [file join $folder header.spice]] {uctile::ngspice::settings bench}} two] $two
} -result [list 1 "bench: SIGNOFF_HEADER names no readable file: [file join $scratch settings]" \
    1 "bench: SIGNOFF_DIR names no writable folder: [file join $scratch settings header.spice]"]

test ngspice-5.12 {a supply just above zero is taken} -body {
    dict get [with_settings {SIGNOFF_VDD 1e-9} {uctile::ngspice::settings bench}] vdd
} -result 1e-9

removeDirectory ngspice_scratch
cleanupTests
