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
} -returnCodes error -result {drain_cap: 'defaultareacap allm1 metal1' is not a positive number: '35,015'}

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
} -returnCodes error -match glob -result {*not positive}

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

removeDirectory drain_cap_scratch
cleanupTests
