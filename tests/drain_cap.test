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

test drain_cap-1.2 {a continuation of a dropped capacitor fails} -body {
    uctile::drain_bench::strip_drain_wiring ".subckt cell G D VSS\nCw0 D G 1f\n+ m=2\n.ends cell" cell
} -returnCodes error -match glob -result {*continuation line*}

test drain_cap-1.3 {a capacitor line of the wrong length fails} -body {
    uctile::drain_bench::strip_drain_wiring ".subckt cell G D VSS\nCw0 D G 1f extra\n.ends cell" cell
} -returnCodes error -match glob -result {capacitor line not read*}

test drain_cap-1.4 {a garbled capacitance fails} -body {
    uctile::drain_bench::strip_drain_wiring ".subckt cell G D VSS\nCw0 D G 1x5\n.ends cell" cell
} -returnCodes error -match glob -result {*not a number*}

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

test drain_cap-4.3 {the total is the devices plus the wiring left out, to 0.1 %} -body {
    set figures [uctile::ngspice::measures $printed {cdrain_ff ctotal_ff cwire_ff}]
    dict with figures {}
    expr {abs($cdrain_ff + $cwire_ff - $ctotal_ff) < 1e-3 * $ctotal_ff}
} -result 1

removeDirectory drain_cap_scratch
cleanupTests
