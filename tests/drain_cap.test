# Drain capacitance bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches drain_cap.tcl]

set scratch [makeDirectory drain_cap_scratch]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

puts "drain_cap.test: drain wiring"
set netlist [join {
    ".subckt cell G D VSS"
    "X0 D G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u"
    "Cw0 D G 1.5e-16"
    "Cw1 VSS D__2 2f"
    "Cw2 DN2 VSS 3f"
    "Cw3 G VSS 4f"
    ".ends cell"
    ".subckt other D VSS"
    "Cw9 D VSS 5f"
    ".ends other"
} \n]

test drain_cap-1.1 {wiring on D and its pieces is left out, other nets and cells are kept} -body {
    lassign [uctile::drain_bench::strip_drain_wiring $netlist cell] kept wiring
    list [format %.3f $wiring] [regexp -all -line {^Cw} $kept] [string match "*Cw9*" $kept]
} -result {2.150 3 1}

test drain_cap-1.5 {the wiring left out is split by the net on its other side} -body {
    lassign [uctile::drain_bench::strip_drain_wiring $netlist cell] kept wiring nets
    dict map {net fF} $nets {format %.3f $fF}
} -result {G 0.150 VSS 2.000}

test drain_cap-1.6 {the gate coupling is set apart from the rail and the substrate} -body {
    set split [uctile::drain_bench::split_wiring {G 0.15 VDD 2.0 untied_substrate 0.5} VDD]
    dict map {part fF} $split {format %.3f $fF}
} -result {gate_ff 0.150 ground_ff 2.500}

test drain_cap-1.7 {wiring to a net of no known side fails} -body {
    uctile::drain_bench::split_wiring {G 0.15 VSS 2.0 CK 0.1} VSS
} -returnCodes error -result {drain_cap: wiring from D to CK, which is neither G, VSS nor the substrate}

test drain_cap-1.2 {a continuation of a dropped capacitor fails} -body {
    uctile::drain_bench::strip_drain_wiring ".subckt cell G D VSS\nCw0 D G 1f\n+ m=2\n.ends cell" cell
} -returnCodes error -match glob -result {*continuation line*}

test drain_cap-1.3 {a capacitor line of the wrong length fails} -body {
    uctile::drain_bench::strip_drain_wiring ".subckt cell G D VSS\nCw0 D G 1f extra\n.ends cell" cell
} -returnCodes error -match glob -result {capacitor line not read*}

test drain_cap-1.4 {a garbled capacitance fails} -body {
    uctile::drain_bench::strip_drain_wiring ".subckt cell G D VSS\nCw0 D G 1x5\n.ends cell" cell
} -returnCodes error -match glob -result {*not a number*}

test drain_cap-1.8 {a capacitance that overflows to Inf fails, naming the capacitor} -body {
    uctile::drain_bench::strip_drain_wiring ".subckt cell G D VSS\nCw0 D G 1e400f\n.ends cell" cell
} -returnCodes error -result {Cw0 must be a finite decimal number, got "1e400f", which overflows to Inf}

puts "drain_cap.test: the kit's Metal1 and Metal2 coefficients"
set techPath [uctile::drain_bench::tech_file]
set kitTech [uctile::drain_bench::tech_text $techPath]
set kit [uctile::drain_bench::metal_coefficients [uctile::drain_bench::tech_section $kitTech extract]]

# Build an extract section with one value left out or replaced
proc extract_text {{drop {}} {replace {}}} {
    set lines {"extract" " style ngspice variants (),(hrhc)" " units microns" "variants (hrhc)"
        " defaultareacap allm2 metal2 19.561"
        "variants ()"}
    foreach {line} {
        " defaultareacap allm1 metal1 35.015" " defaultperimeter allm1 metal1 39.585"
        " defaultareacap allm2 metal2 18.180" " defaultperimeter allm2 metal2 34.798"} {
        if {$drop ne "" && [string match "*$drop*" $line]} {
            continue
        }
        if {$replace ne "" && [string match "*[lindex $replace 0]*" $line]} {
            set line [lindex $replace 1]
        }
        lappend lines $line
    }
    lappend lines "variants (hrhc)" " defaultperimeter allm2 metal2 38.041" "end"
    uctile::drain_bench::tech_section [join $lines \n] extract
}

test drain_cap-5.1 {the kit's tech file gives the nominal values, in fF} -body {
    dict map {metal values} $kit {dict map {key value} $values {format %.6f $value}}
} -result {metal1 {area_ff_per_um2 0.035015 perimeter_ff_per_um 0.039585} metal2 {area_ff_per_um2 0.018180 perimeter_ff_per_um 0.034798}}

test drain_cap-5.2 {the nominal variant is taken, not the ones around it} -body {
    dict get [uctile::drain_bench::metal_coefficients [extract_text]] metal2
} -result {area_ff_per_um2 0.01818 perimeter_ff_per_um 0.034798}

test drain_cap-5.3 {a missing coefficient fails} -body {
    uctile::drain_bench::metal_coefficients [extract_text "defaultperimeter allm2"]
} -returnCodes error -result {drain_cap: expected one 'defaultperimeter allm2 metal2' line in the extract section, found 0}

test drain_cap-5.4 {a garbled coefficient fails} -body {
    uctile::drain_bench::metal_coefficients [extract_text {} {"defaultareacap allm1" " defaultareacap allm1 metal1 35,015"}]
} -returnCodes error -result {drain_cap: 'defaultareacap allm1 metal1' must be a finite decimal number, got "35,015"}

test drain_cap-5.10 {a coefficient that overflows or is zero fails} -body {
    list [catch {uctile::drain_bench::metal_coefficients [extract_text {} {"defaultareacap allm1" " defaultareacap allm1 metal1 1e400"}]} one] $one \
        [catch {uctile::drain_bench::metal_coefficients [extract_text {} {"defaultperimeter allm2" " defaultperimeter allm2 metal2 0"}]} two] $two
} -result {1 {drain_cap: 'defaultareacap allm1 metal1' must be a finite decimal number, got "1e400", which overflows to Inf} 1 {drain_cap: 'defaultperimeter allm2 metal2' must be greater than 0, got 0}}

test drain_cap-5.11 {a scalefactor read as octal or of zero fails} -body {
    list [catch {uctile::drain_bench::lambda_um "cifoutput\nstyle gdsii\n scalefactor 010 nanometers\nend\n"} one] $one \
        [catch {uctile::drain_bench::lambda_um "cifoutput\nstyle gdsii\n scalefactor 0 nanometers\nend\n"} two] $two
} -result {1 {drain_cap: the cifoutput scalefactor must be a finite decimal number, got "010", whose leading zero Tcl reads as octal} 1 {drain_cap: the cifoutput scalefactor must be greater than 0, got 0}}

test drain_cap-5.5 {a coefficient given twice fails} -body {
    uctile::drain_bench::metal_coefficients [extract_text {} {"defaultareacap allm1" " defaultareacap allm1 metal1 35.015\n defaultareacap allm1 metal1 36.0"}]
} -returnCodes error -match glob -result {*found 2}

test drain_cap-5.6 {values not in microns fail} -body {
    uctile::drain_bench::metal_coefficients [string map {"units microns" ""} [extract_text]]
} -returnCodes error -match glob -result {*not give its values in microns}

test drain_cap-5.7 {a tech file whose include is missing fails} -body {
    uctile::drain_bench::tech_text [write broken.tech "tech\n ihp\nend\ninclude absent-extract\n"]
} -returnCodes error -match glob -result {drain_cap: cannot read tech file */absent-extract*}

test drain_cap-5.8 {a lambda of 10 nm is read, and a missing one fails} -body {
    list [uctile::drain_bench::lambda_um $kitTech] \
        [catch {uctile::drain_bench::lambda_um "cifoutput\nstyle gdsii\n scalefactor 10\nend\n"} message] $message
} -result {0.01 1 {drain_cap: the cifoutput section has no scalefactor in nanometers}}

test drain_cap-5.9 {a section without its end fails} -body {
    uctile::drain_bench::tech_section "extract\n units microns\n" extract
} -returnCodes error -result {drain_cap: the tech file has no extract section that ends in "end"}

puts "drain_cap.test: drain metal of a .mag"
proc mag {paint {labels {"rlabel metal2 0 0 200 60 0 D"}}} {
    join [list magic "tech ihp-sg13g2" "magscale 1 2" {*}$paint "<< labels >>" {*}$labels "<< end >>"] \n
}

# One Metal2 box 200 x 60 units of 5 nm, 1.0 x 0.3 um: 0.3 um2 x 18.180
# aF/um2 + 2.6 um x 34.798 aF/um = 5.454 + 90.475 = 95.929 aF
test drain_cap-6.1 {one Metal2 box against a hand calculation, to 1e-6} -body {
    set mag [uctile::drain_bench::read_mag [write one.mag [mag {"<< metal2 >>" "rect 0 0 200 60"}]]]
    set predicted [uctile::drain_bench::predict_wiring $mag $kit 0.01]
    list [format %.4f [dict get $predicted metal2_area_um2]] [format %.4f [dict get $predicted metal2_perimeter_um]] \
        [expr {abs([dict get $predicted total_ff] / 0.0959288 - 1.0) < 1e-6}] [dict get $predicted metal1_ff]
} -result {0.3000 2.6000 1 0.0}

test drain_cap-6.2 {boxes that share an edge count the outline of their union} -body {
    uctile::drain_bench::outline {{0 0 10 10} {10 0 20 10} {0 10 5 15}}
} -result {225 70}

test drain_cap-6.3 {overlapping boxes fail} -body {
    uctile::drain_bench::outline {{0 0 10 10} {5 5 15 15}}
} -returnCodes error -match glob -result {*overlap}

test drain_cap-6.4 {the net runs through Via1, and a box at a corner or apart is left out} -body {
    set mag [uctile::drain_bench::read_mag [write net.mag [mag {
        "<< metal1 >>" "rect 0 100 40 140" "rect 40 140 80 180" "rect 0 -40 200 -20"
        "<< via1 >>" "rect 0 60 40 100"
        "<< metal2 >>" "rect 0 0 200 60"
    } {"rlabel metal2 0 0 200 60 0 D" "rlabel metal1 0 -40 200 -20 0 VSS"}]]]
    uctile::drain_bench::net_shapes $mag D
} -result {metal1 {{0 100 40 140} {0 60 40 100}} metal2 {{0 60 40 100} {0 0 200 60}}}

test drain_cap-6.5 {a net that reaches another label fails} -body {
    set mag [uctile::drain_bench::read_mag [write short.mag [mag {
        "<< metal1 >>" "rect 0 100 40 140" "rect 0 140 200 160"
        "<< via1 >>" "rect 0 60 40 100"
        "<< metal2 >>" "rect 0 0 200 60"
    } {"rlabel metal2 0 0 200 60 0 D" "rlabel metal1 0 140 200 160 0 VSS"}]]]
    uctile::drain_bench::net_shapes $mag D
} -returnCodes error -result {drain_cap: net D reaches label VSS}

test drain_cap-6.6 {a label with no metal under it fails} -body {
    uctile::drain_bench::net_shapes [uctile::drain_bench::read_mag [write bare.mag [mag {"<< metal2 >>" "rect 500 0 600 60"}]]] D
} -returnCodes error -result {drain_cap: no metal lies under label D}

test drain_cap-6.7 {a layer that is not read fails} -body {
    uctile::drain_bench::net_shapes [uctile::drain_bench::read_mag [write m3.mag [mag {"<< metal2 >>" "rect 0 0 200 60" "<< via2 >>" "rect 0 0 40 40"}]]] D
} -returnCodes error -result {drain_cap: layer via2 of the cell's own paint is not read}

test drain_cap-6.8 {a garbled box, a missing magscale and a missing file fail} -body {
    list [catch {uctile::drain_bench::read_mag [write garbled.mag [mag {"<< metal2 >>" "rect 0 0 2x0 60"}]]} one] $one \
        [catch {uctile::drain_bench::read_mag [write noscale.mag [string map {"magscale 1 2" ""} [mag {}]]]} two] $two \
        [catch {uctile::drain_bench::read_mag [file join $scratch absent.mag]} three] [string match "drain_cap: cannot read*" $three]
} -match glob -result {1 {drain_cap: */garbled.mag:5: rect not read: rect 0 0 2x0 60} 1 {drain_cap: */noscale.mag has no magscale line} 1 1}

test drain_cap-6.9 {a box or label coordinate with a leading zero fails, as Tcl would read it as octal} -body {
    list [catch {uctile::drain_bench::read_mag [write octal.mag [mag {"<< metal2 >>" "rect 0 0 010 60"}]]} one] $one \
        [catch {uctile::drain_bench::read_mag [write octal_label.mag [mag {"<< metal2 >>" "rect 0 0 200 60"} {"rlabel metal2 0 0 200 060 0 D"}]]} two] $two
} -match glob -result {1 {drain_cap: */octal.mag:5: a rect coordinate must be a finite decimal number, got "010", whose leading zero Tcl reads as octal} 1 {drain_cap: */octal_label.mag:7: a label coordinate must be a finite decimal number, got "060", whose leading zero Tcl reads as octal}}

puts "drain_cap.test: wiring misses on both sides of the limit"
test drain_cap-7.1 {a miss just past 10 % in either direction is printed, one within is not} -body {
    lmap miss {9.9 10.1 -9.9 -10.1} {
        expr {[uctile::drain_bench::wiring_miss_line c [dict create wiring_miss_pct $miss \
            wiring_predicted_ff 1.0 wiring_ff 1.0]] ne ""}
    }
} -result {0 1 0 1}

test drain_cap-7.2 {the miss is signed and in percent of the extraction} -body {
    list [uctile::drain_bench::miss 1.1 1.0] [uctile::drain_bench::miss 0.5 1.0]
} -match glob -result {10.000000000000* -50.0}

test drain_cap-7.3 {an extraction of zero fails} -body {
    uctile::drain_bench::miss 0.1 0
} -returnCodes error -result {miss: the measured value must be greater than 0, got 0}

test drain_cap-7.4 {an extraction just above zero is taken, a prediction of NaN fails} -body {
    list [format %.1f [uctile::drain_bench::miss 2e-300 1e-300]] \
        [catch {uctile::drain_bench::miss NaN 1.0} message] $message
} -result {100.0 1 {miss: the predicted value must be a finite decimal number, got "NaN"}}

puts "drain_cap.test: signoff's settings"
test drain_cap-2.1 {the bench refuses to run without signoff's settings} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    uctile::drain_bench::run $root uctile_ndev_finger
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {drain_cap: SIGNOFF_HEADER is not set}

# Simulate a one-device cell with 2 fF planted on its drain and compare
# the area and STI-edge coefficients with the junction formula and the
# model card's bottom junction (CJORBOT 0.97636 fF/um2, VBIRBOT 0.70829 V,
# PBOT 0.31309) and STI-edge junction (CJORSTI 0.025279 fF/um, VBIRSTI
# 0.79368 V, PSTI 0.27362)
puts "drain_cap.test: one device at the typical corner in ngspice"
set header [write header.spice [uctile::ngspice::header typ_1p20V_25C]]
set full [write full.spice [join {
    ".subckt tcell G D VSS"
    "X0 D G VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0"
    "Cw0 D VSS 2f"
    ".ends tcell"
} \n]]
set devices [write devices.spice [join {
    ".subckt tcell_devices G D VSS"
    "X0 D G VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0"
    ".ends tcell_devices"
} \n]]
set deck [uctile::drain_bench::deck tcell nmos 1.0 0.13 $header $full $devices 1.2]
if {[catch {
    set output [uctile::ngspice::run [file join $scratch one_device] deck $deck]
    uctile::ngspice::measures $output {q_total q_devices q_bare q_area q_perimeter}
} charges]} {
    puts "drain_cap.test: $charges"
    set charges {}
}

test drain_cap-3.1 {ngspice gave every charge} -body {
    llength [dict keys $charges]
} -result 5

test drain_cap-3.2 {the total less the devices is the planted 2 fF, to 1 %} -body {
    set wiring [expr {-([dict get $charges q_total] - [dict get $charges q_devices]) / 1.2 * 1e15}]
    expr {abs($wiring - 2.0) < 0.02}
} -result 1

test drain_cap-3.3 {the area coefficient matches the model card's bottom junction, to 3 %} -body {
    set measured [expr {-([dict get $charges q_area] - [dict get $charges q_bare]) / 1.2 * 1e15}]
    set hand [uctile::formulas::junction_average 0.97636 0.70829 0.31309 1.2]
    list [format %.3f $hand] [expr {abs($measured / $hand - 1.0) < 0.03}]
} -result {0.818 1}

test drain_cap-3.4 {the STI-edge coefficient over PD less w matches the model card, to 3 %} -body {
    set measured [expr {-([dict get $charges q_perimeter] - [dict get $charges q_bare]) / 1.2 * 1e15
                        / ($uctile::drain_bench::perimeter_um - 1.0)}]
    set hand [uctile::formulas::junction_average 0.025279 0.79368 0.27362 1.2]
    list [format %.4f $hand] [expr {abs($measured / $hand - 1.0) < 0.03}]
} -result {0.0219 1}

# Run the bench as signoff does, on the extracted finger NMOS at the
# typical corner. The drain wiring is linear, so the total must be the
# device part plus the wiring left out.
puts "drain_cap.test: the bench on build/extracted/uctile_ndev_finger.spice"
set bench [file join $scratch bench]
file mkdir $bench
set status [catch {
    exec env SIGNOFF_HEADER=$header SIGNOFF_VDD=1.2 SIGNOFF_DIR=$bench \
        SIGNOFF_NETLIST=[file join $root build extracted uctile_ndev_finger.spice] \
        [info nameofexecutable] [file join $root benches drain_cap.tcl] uctile_ndev_finger 2>@1
} printed]
puts $printed
set absolute_printed $printed

test drain_cap-4.1 {the bench ran its deck through the runner} -body {
    list $status [lmap name {.spiceinit drain_cap.spice drain_cap.out} {file exists [file join $bench $name]}]
} -result {0 {1 1 1}}

test drain_cap-4.2 {the bench printed every figure, with a miss within 10 %} -body {
    set figures [uctile::ngspice::measures $printed {cdrain_ff predicted_ff miss_pct ctotal_ff cwire_ff
        width_term_ff area_term_ff perimeter_term_ff}]
    expr {abs([dict get $figures miss_pct]) <= 10.0}
} -result 1

test drain_cap-4.4 {the wiring compared and the gate coupling make up the wiring left out} -body {
    set figures [uctile::ngspice::measures $printed {cwire_ff wiring_ff wiring_gate_ff wiring_predicted_ff
        wiring_miss_pct wiring_metal1_ff wiring_metal2_ff}]
    dict with figures {}
    list [expr {abs($wiring_ff + $wiring_gate_ff - $cwire_ff) < 1e-5}] \
        [expr {abs($wiring_metal1_ff + $wiring_metal2_ff - $wiring_predicted_ff) < 1e-5}] \
        [expr {abs(100.0 * ($wiring_predicted_ff - $wiring_ff) / $wiring_ff - $wiring_miss_pct) < 1e-3}]
} -result {1 1 1}

test drain_cap-4.5 {a miss beyond 10 % is printed by the bench} -body {
    set figures [uctile::ngspice::measures $printed {wiring_miss_pct}]
    expr {(abs([dict get $figures wiring_miss_pct]) > 10.0) == [regexp -line {^drain_cap: MISS uctile_ndev_finger wiring} $printed]}
} -result 1

test drain_cap-4.3 {the total is the devices plus the wiring left out, to 0.1 %} -body {
    set figures [uctile::ngspice::measures $printed {cdrain_ff ctotal_ff cwire_ff}]
    dict with figures {}
    expr {abs($cdrain_ff + $cwire_ff - $ctotal_ff) < 1e-3 * $ctotal_ff}
} -result 1

# Run the bench as signoff does, with some settings changed (a value of
# "unset" leaves the setting out), and return its exit code and what it
# printed. The run folder holds a sentinel file.
set extracted [file join $root build extracted uctile_ndev_finger.spice]
proc run_bench {folder changes} {
    file mkdir $folder
    set channel [open [file join $folder sentinel] w]
    puts $channel sentinel
    close $channel
    set settings [dict merge [dict create SIGNOFF_HEADER $::header SIGNOFF_NETLIST $::extracted \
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
    set words [concat $unset $words]
    set status [catch {
        exec env {*}$words [info nameofexecutable] [file join $::root benches drain_cap.tcl] uctile_ndev_finger 2>@1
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

puts "drain_cap.test: refusing signoff's settings before anything is written"
set number 0
foreach {changes message} {
    {SIGNOFF_VDD -1.2} {drain_cap: SIGNOFF_VDD must be greater than 0, got -1.2}
    {SIGNOFF_VDD 0} {drain_cap: SIGNOFF_VDD must be greater than 0, got 0}
    {SIGNOFF_VDD Inf} {drain_cap: SIGNOFF_VDD must be a finite decimal number, got "Inf"}
    {SIGNOFF_VDD NaN} {drain_cap: SIGNOFF_VDD must be a finite decimal number, got "NaN"}
    {SIGNOFF_VDD 1e400} {drain_cap: SIGNOFF_VDD must be a finite decimal number, got "1e400", which overflows to Inf}
    {SIGNOFF_VDD abc} {drain_cap: SIGNOFF_VDD must be a finite decimal number, got "abc"}
    {SIGNOFF_VDD {}} {drain_cap: SIGNOFF_VDD must be a finite decimal number, got ""}
    {SIGNOFF_VDD unset} {drain_cap: SIGNOFF_VDD is not set}
    {SIGNOFF_NETLIST unset} {drain_cap: SIGNOFF_NETLIST is not set}
    {SIGNOFF_NETLIST {}} {drain_cap: SIGNOFF_NETLIST is empty}
    {SIGNOFF_NETLIST absent.spice} {drain_cap: SIGNOFF_NETLIST names no readable file: @/absent.spice}
    {SIGNOFF_HEADER absent_header.spice} {drain_cap: SIGNOFF_HEADER names no readable file: @/absent_header.spice}
} {
    incr number
    set message [string map [list @ [pwd]] $message]
    test drain_cap-8.$number "the bench refuses [list $changes], naming it, and leaves the run folder as it was" -body {
        set folder [file join $scratch refused_$number]
        lassign [run_bench $folder $changes] code printed
        list $code $printed [contents $folder]
    } -result [list 1 $message {sentinel sentinel}]
}

test drain_cap-8.13 {a run folder that does not exist is refused, not made} -body {
    set folder [file join $scratch refused_folder]
    lassign [run_bench $folder [list SIGNOFF_DIR [file join $folder none]]] code printed
    list $code $printed [file exists [file join $folder none]]
} -result [list 1 "drain_cap: SIGNOFF_DIR names no writable folder: [file join $scratch refused_folder none]" 0]

test drain_cap-8.14 {a cell that is not a unit-device cell is refused before anything is written} -body {
    set folder [file join $scratch refused_cell]
    file mkdir $folder
    set status [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$extracted SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 \
            [info nameofexecutable] [file join $root benches drain_cap.tcl] uctile_dff 2>@1
    } printed]
    list $status [string match "drain_cap: uctile_dff is not a unit-device cell*" $printed] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test drain_cap-8.15 {a wiring capacitance that overflows fails the bench, naming the netlist, before the copy is written} -body {
    set channel [open $extracted r]
    set text [read $channel]
    close $channel
    if {![regsub -line {^(C\S+ D \S+) \S+$} $text {\1 1e400f} text]} {
        error "no wiring capacitor on D in $extracted"
    }
    set broken [write overflow.spice $text]
    set folder [file join $scratch refused_overflow]
    lassign [run_bench $folder [list SIGNOFF_NETLIST $broken]] code printed
    list $code [regsub {: C\S+ must} $printed {: C must}] [contents $folder]
} -result [list 1 "drain_cap: [file join $scratch overflow.spice]: C must be a finite decimal number, got \"1e400f\", which overflows to Inf" {sentinel sentinel}]

# Return the path of target relative to a folder
proc relative {folder target} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $target]]
    while {[llength $from] && [llength $to] && [lindex $from 0] eq [lindex $to 0]} {
        set from [lrange $from 1 end]
        set to [lrange $to 1 end]
    }
    file join {*}[lrepeat [llength $from] ..] {*}$to
}

puts "drain_cap.test: the bench with relative paths from another working folder"
set work [file join $scratch work deeper]
file mkdir $work
set here [pwd]
cd $work
lassign [run_bench relative [list SIGNOFF_NETLIST [relative $work $extracted] \
    SIGNOFF_HEADER [relative $work $header] SIGNOFF_DIR relative]] code relative_printed
cd $here
puts $relative_printed

test drain_cap-9.1 {a relative netlist is found, and the figures are those of the absolute run} -body {
    list $code [string match "..*" [relative $work $extracted]] [expr {$relative_printed eq $absolute_printed}]
} -result {0 1 1}

test drain_cap-9.2 {the deck includes the netlist, the header and the copy by their absolute paths} -body {
    set channel [open [file join $work relative drain_cap.spice] r]
    set deck [read $channel]
    close $channel
    regexp -all -inline -line {^\.include .*$} $deck
} -result [list ".include [file normalize $header]" ".include [file normalize $extracted]" \
    ".include [file join [file normalize $work] relative devices.spice]"]

removeDirectory drain_cap_scratch
cleanupTests
