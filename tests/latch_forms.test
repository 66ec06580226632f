# Latch form study tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study latch_forms.tcl]
namespace import uctile::latch_study::*

# A row of the study with the figures that the choice reads
proc row {form corner edge args} {
    dict merge [dict create form $form corner $corner edge_ps $edge function_failures 0 \
        samples 30 samples_working 30 held0_fj 1.0 held1_fj 1.0] [dict create {*}$args]
}

proc form {name single} {
    dict create name $name single $single
}

# Measures of a function run with Q at the expected rail, then edited
proc checks_output {vdd {changes {}}} {
    set lines {}
    set index 0
    foreach {time expected} [dict get [function_plan] checks] {
        set value [expr {$expected * $vdd}]
        if {[dict exists $changes $index]} {
            set value [dict get $changes $index]
        }
        lappend lines "check_$index = $value"
        incr index
    }
    join $lines \n
}

puts "latch_forms.test: the function plan"
set plan [function_plan]

test latch_forms-1.1 {the plan checks Q 23 times: twice a capture, four times in each stop, and after each} -body {
    expr {[llength [dict get $plan checks]] / 2}
} -result 23

test latch_forms-1.2 {the captures take every data transition: 1 to 0, 0 to 0, 0 to 1 and 1 to 1} -body {
    set values {}
    foreach {time value} [lrange [dict get $plan checks] 0 23] {
        lappend values $value
    }
    set seen {}
    foreach first [lrange $values 0 end-2] second [lrange $values 2 end] {
        dict set seen $first$second 1
    }
    lsort [dict keys $seen]
} -result {00 01 10 11}

test latch_forms-1.3 {the clock stops high and low for 1 us each} -body {
    set clock [dict get $plan clock]
    set gaps {}
    foreach {time level} [lrange $clock 0 end-2] {after next} [lrange $clock 2 end] {
        if {$after - $time > 100} {
            lappend gaps [format %.0f [expr {$after - $time}]] $level
        }
    }
    set gaps
} -result {1000 1 1000 0}

test latch_forms-1.4 {D never moves within 1 ns before a rising edge or 0.5 ns after it} -body {
    set close 0
    foreach {edge level} [dict get $plan clock] {
        if {!$level} {
            continue
        }
        foreach {time value} [dict get $plan data] {
            if {$time > $edge - 1.0 + 1e-9 && $time < $edge + 0.5} {
                incr close
            }
        }
    }
    set close
} -result 0

test latch_forms-1.5 {D moves three times in each stop while Q must hold} -body {
    set moves 0
    foreach {time value} [dict get $plan data] {
        if {$time > 100} {
            incr moves
        }
    }
    set moves
} -result 6

puts "latch_forms.test: reading a function run"
test latch_forms-2.1 {Q at its rails passes every check} -body {
    function_failures [checks_output 1.2] 1.2
} -result 0

test latch_forms-2.2 {a one just under 90 % of VDD fails, just over passes} -body {
    set one [lsearch -exact [lmap {time value} [dict get $plan checks] {set value}] 1]
    list [function_failures [checks_output 1.2 [dict create $one 1.079]] 1.2] \
        [function_failures [checks_output 1.2 [dict create $one 1.081]] 1.2]
} -result {1 0}

test latch_forms-2.3 {a zero just over 10 % of VDD fails, just under passes} -body {
    set zero [lsearch -exact [lmap {time value} [dict get $plan checks] {set value}] 0]
    list [function_failures [checks_output 1.2 [dict create $zero 0.121]] 1.2] \
        [function_failures [checks_output 1.2 [dict create $zero 0.119]] 1.2]
} -result {1 0}

test latch_forms-2.4 {a missing check fails} -body {
    function_failures [join [lrange [split [checks_output 1.2] \n] 0 end-1] \n] 1.2
} -returnCodes error -result {ngspice: no value for check_22}

test latch_forms-2.5 {a garbled check fails} -body {
    function_failures [checks_output 1.2 [dict create 3 1.2V]] 1.2
} -returnCodes error -result {ngspice: check_3 must be a finite decimal number, got "1.2V"}

puts "latch_forms.test: energy and constraints"
test latch_forms-3.1 {energy per cycle is VDD times the charge of the supply and the clock, per cycle} -body {
    set output "supply = -4e-15\nck_0 = -1e-15\nck_1 = -1e-15\nck_2 = -1.2e-15\nck_3 = -0.8e-15"
    set energy [cycle_energy $output ck 1.2]
    list [format %.3f [dict get $energy energy_fj]] [format %.3f [dict get $energy pin_ff ck]]
} -result {2.400 0.833}

test latch_forms-3.2 {two phases give a capacitance each, in either order of their charges} -body {
    set first "supply = 0\nckp_0 = -1e-15\nckn_0 = -2e-15\nckp_1 = -1e-15\nckn_1 = -2e-15\nckp_2 = -1e-15\nckn_2 = -2e-15\nckp_3 = -1e-15\nckn_3 = -2e-15"
    set second [string map {ckp_ ckx_ ckn_ ckp_} $first]
    set second [string map {ckx_ ckn_} $second]
    list [lmap {net value} [dict get [cycle_energy $first {ckp ckn} 1.0] pin_ff] {format %s=%.1f $net $value}] \
        [lmap {net value} [dict get [cycle_energy $second {ckp ckn} 1.0] pin_ff] {format %s=%.1f $net $value}]
} -result {{ckp=1.0 ckn=2.0} {ckp=2.0 ckn=1.0}}

test latch_forms-3.3 {a missing clock charge fails} -body {
    cycle_energy "supply = -4e-15\nck_0 = -1e-15\nck_1 = -1e-15\nck_2 = -1e-15" ck 1.2
} -returnCodes error -result {ngspice: no value for ck_3}

test latch_forms-3.4 {an unknown energy mode fails} -body {
    energy_deck {} 20 held
} -returnCodes error -result {latch study: an energy run is held0, held1 or toggling, not 'held'}

test latch_forms-3.5 {a search gives ps, a search that stopped gives its error, a missing one fails} -body {
    list [format %.1f [dict get [constraint_figure "setup_rise_0_0 = 2.5e-10" setup_rise_0_0] ps]] \
        [dict get [constraint_figure "Error: Q does not switch in the reference run of hold_rise_0_0" hold_rise_0_0] failed] \
        [catch {constraint_figure "reference_setup_rise_0_0 = 1e-10" setup_rise_0_0}]
} -result {250.0 {Error: Q does not switch in the reference run of hold_rise_0_0} 1}

puts "latch_forms.test: passing and the choice"
test latch_forms-4.1 {a form with one failing sample or one failing run does not pass} -body {
    list [passes [list [row a typ 20] [row a typ 150 samples_working 29]] a] \
        [passes [list [row a typ 20 function_failures 2] [row a typ 150]] a] \
        [passes [list [row a typ 20] [row a typ 150]] a]
} -result {0 0 1}

test latch_forms-4.2 {a form with no rows fails} -body {
    passes [list [row a typ 20]] b
} -returnCodes error -result {latch study: no rows of form b}

test latch_forms-4.3 {the passing single-phase form of least held energy is chosen, in either order} -body {
    set rows [list [row a typ_1p20V_25C 20 held0_fj 1.4 held1_fj 1.5] [row b typ_1p20V_25C 20 held0_fj 1.6 held1_fj 1.2]]
    list [choose $rows [list [form a 1] [form b 1]]] [choose [lreverse $rows] [list [form b 1] [form a 1]]]
} -result {a a}

test latch_forms-4.4 {the larger of the held figures counts} -body {
    set rows [list [row a typ_1p20V_25C 20 held0_fj 4.5 held1_fj 0.1] [row b typ_1p20V_25C 20 held0_fj 1.6 held1_fj 1.6]]
    choose $rows [list [form a 1] [form b 1]]
} -result b

test latch_forms-4.5 {a failing form and the two-phase form are never chosen} -body {
    set rows [list [row a typ_1p20V_25C 20 held0_fj 0.5 samples_working 29] [row b typ_1p20V_25C 20 held0_fj 0.1] \
        [row c typ_1p20V_25C 20 held0_fj 1.6]]
    list [choose $rows [list [form a 1] [form b 0] [form c 1]]] [choose [lrange $rows 0 1] [list [form a 1] [form b 0]]]
} -result {c {}}

puts "latch_forms.test: decks"
set setup [dict create header header.spice netlist cell.spice cell uctile_dff order {D CK Q VDD VSS} vdd 1.2]
set two [dict replace $setup order {D CKP CKN Q VDD VSS}]

test latch_forms-5.1 {a mismatch run sets its seed before the models} -body {
    set deck [split [function_deck $setup 20 7] \n]
    list [lindex $deck 1] [lindex $deck 2]
} -result {{.options seed=7} {.include header.spice}}

test latch_forms-5.2 {each CKN charge is taken over its own high phase, half a period after CKP's} -body {
    set deck [energy_deck $two 20 held0]
    regexp -all -inline -line {^meas tran ck._0 .*$} $deck
} -result {{meas tran ckp_0 integ i(vckp) from=9.96667n to=11.9667n} {meas tran ckn_0 integ i(vckn) from=11.9667n to=13.9667n}}

test latch_forms-5.3 {a single-phase deck has one clock source} -body {
    llength [regexp -all -inline -line {^Vck\S* } [energy_deck $setup 150 toggling]]
} -result 1

# Simulate the product schematic at typ. With D held high no node but
# CK moves, so the held energy is the clock pin capacitance times VDD
# squared, and that capacitance does not depend on the edge.
puts "latch_forms.test: the product schematic at typ in ngspice"
set folder [file join $root build tests latch_forms]
file delete -force $folder
file mkdir $folder
set channel [open [file join $root cells uctile_dff.cdl] r]
set text [uctile::ngspice::cdl_to_spice [read $channel]]
close $channel
set netlist [uctile::latch_study::write_text [file join $folder uctile_dff.spice] $text]
set header [uctile::latch_study::write_text [file join $folder header.spice] [uctile::ngspice::header typ_1p20V_25C]]
set real [dict create header $header netlist $netlist cell uctile_dff \
    order [uctile::ngspice::ports $text uctile_dff {D CK Q VDD VSS}] vdd 1.2 \
    nets [uctile::char::inner_nets $netlist]]
set outputs [uctile::ngspice::run_all [list \
    [list [file join $folder fast] fast [energy_deck $real 20 held1]] \
    [list [file join $folder slow] slow [energy_deck $real 150 held1]]] 2]
set fast [cycle_energy [dict get $outputs fast] ck 1.2]
set slow [cycle_energy [dict get $outputs slow] ck 1.2]

# An ideal 1 fF capacitor on CK must read as 1 fF at both edges
set ideal [uctile::latch_study::write_text [file join $folder capacitor.spice] \
    ".subckt capacitor D CK Q VDD VSS\nC1 CK VSS 1f\nR1 Q VSS 1k\n.ends capacitor"]
set reference [dict replace $real netlist $ideal cell capacitor]
set outputs [uctile::ngspice::run_all [list \
    [list [file join $folder ideal_fast] ideal_fast [energy_deck $reference 20 held1]] \
    [list [file join $folder ideal_slow] ideal_slow [energy_deck $reference 150 held1]]] 2]

test latch_forms-6.0 {an ideal 1 fF capacitor on CK reads within 2 % of 1 fF at 20 ps and 150 ps edges} -body {
    lmap name {ideal_fast ideal_slow} {
        expr {abs([dict get [cycle_energy [dict get $outputs $name] ck 1.2] pin_ff ck] - 1.0) < 0.02}
    }
} -result {1 1}
puts "latch_forms.test: CK [format %.3f [dict get $fast pin_ff ck]] fF at 20 ps, [format %.3f [dict get $slow pin_ff ck]] fF at 150 ps, held energy [format %.3f [dict get $fast energy_fj]] fJ"

# A gate's charge over a full swing does not depend on its edge
test latch_forms-6.1 {the CK capacitance at 20 ps and 150 ps edges agrees within 10 %} -body {
    expr {abs([dict get $fast pin_ff ck] / [dict get $slow pin_ff ck] - 1) < 0.1}
} -result 1

test latch_forms-6.2 {the energy with D held high is within 10 % of the CK capacitance times VDD squared} -body {
    expr {abs([dict get $fast energy_fj] / ([dict get $fast pin_ff ck] * 1.44) - 1) < 0.1}
} -result 1

test latch_forms-6.3 {the CK capacitance is within a factor of 1.5 of the gate oxide of the four clocked devices} -body {
    # Oxide of the kit's model cards: toxo 2.2404 nm (NMOS) and 1.9704 nm
    # (PMOS), epsroxo 3.9, over 0.15 x 0.13 um for each device
    set epsilon [expr {3.9 * 8.854e-3}]
    set area [expr {0.15 * 0.13}]
    set hand [expr {2 * $area * $epsilon / 2.2404e-3 + 2 * $area * $epsilon / 1.9704e-3}]
    set ratio [expr {[dict get $fast pin_ff ck] / $hand}]
    puts "latch_forms.test: hand estimate [format %.3f $hand] fF, ratio [format %.2f $ratio]"
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

# Time CK to Q a second way, with the characteriser's delay deck on the
# same schematic, edge and load, which must agree within 5 %: a swapped
# edge would miss by the 15 % between rise and fall
set outputs [uctile::ngspice::run_all [list \
    [list [file join $folder toggling] toggling [energy_deck $real 20 toggling]] \
    [list [file join $folder delay] delay [uctile::char::delay_deck $real 0.02 0.005]]] 2]
set study [uctile::ngspice::measures [dict get $outputs toggling] {tcq_a tcq_b}]
set char [uctile::ngspice::measures [dict get $outputs delay] {cell_rise_0_0 cell_fall_0_0}]
puts [format "latch_forms.test: CK to Q %.1f / %.1f ps in the study, %.1f / %.1f ps in the delay deck" \
    [expr {[dict get $study tcq_a] * 1e12}] [expr {[dict get $study tcq_b] * 1e12}] \
    [expr {[dict get $char cell_rise_0_0] * 1e12}] [expr {[dict get $char cell_fall_0_0] * 1e12}]]

test latch_forms-6.4 {the study's CK to Q, Q rising and falling, agrees within 5 % with the characteriser's delay deck} -body {
    list [expr {abs([dict get $study tcq_a] / [dict get $char cell_rise_0_0] - 1) < 0.05}] \
        [expr {abs([dict get $study tcq_b] / [dict get $char cell_fall_0_0] - 1) < 0.05}]
} -result {1 1}

cleanupTests
