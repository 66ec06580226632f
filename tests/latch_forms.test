# Latch form study tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study latch_forms.tcl]
namespace import uctile::latch_study::*

proc row {form corner margin} {
    dict create form $form corner $corner margin_ps $margin
}

puts "latch_forms.test: clock charge"
test latch_forms-1.1 {the charge drawn is the negated source integral, in fC} -body {
    format %.3f [pin_charge "q_ckp_1 = -9e-16\nq_ckp_2 = -9e-16" {q_ckp_1 q_ckp_2}]
} -result 0.900

test latch_forms-1.2 {unequal cycles are averaged, in either order} -body {
    list [format %.3f [pin_charge "q_a = -5e-16\nq_b = -1.1e-15" {q_a q_b}]] \
        [format %.3f [pin_charge "q_a = -1.1e-15\nq_b = -5e-16" {q_a q_b}]]
} -result {0.800 0.800}

test latch_forms-1.3 {charge given back to the source comes out negative} -body {
    format %.3f [pin_charge "q_a = 2e-16\nq_b = 4e-16" {q_a q_b}]
} -result -0.300

test latch_forms-1.4 {a missing measure fails} -body {
    pin_charge "q_ckp_1 = -9e-16" {q_ckp_1 q_ckp_2}
} -returnCodes error -result {ngspice: no value for q_ckp_2}

test latch_forms-1.5 {a garbled measure fails} -body {
    pin_charge "q_ckp_1 = -9e-16\nq_ckp_2 = failed" {q_ckp_1 q_ckp_2}
} -returnCodes error -result {ngspice: q_ckp_2 must be a finite decimal number, got "failed"}

test latch_forms-1.6 {no measure named fails} -body {
    pin_charge "q_ckp_1 = -9e-16" {}
} -returnCodes error -result {latch study: no charge measures named}

test latch_forms-1.7 {a delay is given in ps, and a missing one fails} -body {
    list [format %.1f [picoseconds "tcq_rise = 1.902e-10" tcq_rise]] \
        [catch {picoseconds "tcq_fall = 1e-10" tcq_rise}]
} -result {190.2 1}

puts "latch_forms.test: the charge deck"
set deck [charge_deck header.spice cell.spice uctile_dff {D CKP CKN Q VDD VSS} 1.2 1]

test latch_forms-2.1 {each pin is integrated over its high phase from one ramp before its rising edge} -body {
    regexp -all -inline -line {^meas tran q_\S+ integ .*$} $deck
} -result {{meas tran q_ckp_1 integ i(Vckp) from=4450.0p to=5450.0p} {meas tran q_ckn_1 integ i(Vckn) from=5450.0p to=6450.0p} {meas tran q_ckp_2 integ i(Vckp) from=6450.0p to=7450.0p} {meas tran q_ckn_2 integ i(Vckn) from=7450.0p to=8450.0p}}

test latch_forms-2.2 {each window ends before its pin starts to fall} -body {
    set wave [regexp -inline -line {^Vckp ckp 0 pwl.*$} $deck]
    list [string match {*5475.000p 1.2 5525.000p 0*} $wave] [string match {*7475.000p 1.2 7525.000p 0*} $wave]
} -result {1 1}

test latch_forms-2.3 {CK to Q is timed at the measured edges, Q falling then rising} -body {
    regexp -all -inline -line {^meas tran tcq_\S+ .*$} $deck
} -result {{meas tran tcq_fall trig v(ckp) val=0.6 td=3500p rise=1 targ v(q) val=0.6 td=3500p fall=1} {meas tran tcq_rise trig v(ckp) val=0.6 td=5500p rise=1 targ v(q) val=0.6 td=5500p rise=1}}

test latch_forms-2.4 {D toggles midway through the low phases, so the measured edges capture 0 and then 1} -body {
    regexp -inline -line {^Vd d 0 pwl.*$} $deck
} -result {{Vd d 0 pwl(0.000p 0 1990.000p 0 2010.000p 1.2 3990.000p 1.2 4010.000p 0 5990.000p 0 6010.000p 1.2 7990.000p 1.2 8010.000p 0 8500.000p 0)}}

test latch_forms-2.5 {with D held, D stays low and no delay is measured} -body {
    set held [charge_deck header.spice cell.spice uctile_dff {D CKP CKN Q VDD VSS} 1.2 0]
    list [regexp -inline -line {^Vd d 0 pwl.*$} $held] [regexp -all -line {^meas tran tcq_} $held]
} -result {{{Vd d 0 pwl(0.000p 0 8500.000p 0)}} 0}

puts "latch_forms.test: least margins and the comparison"
test latch_forms-3.1 {a failing case sets the margin to 0} -body {
    set found [least_margin [dict create a {result found margin_ps 80 flips_ps 81 steps 9} \
        b {result fails margin_ps 0 flips_ps 0 steps 1}]]
    list [dict get $found name] [dict get $found margin_ps] [dict get $found failing]
} -result {b 0 1}

test latch_forms-3.2 {the least found case gives its margin} -body {
    set found [least_margin [dict create a {result found margin_ps 80 flips_ps 81 steps 9} \
        b {result at_least margin_ps 750 flips_ps {} steps 17}]]
    list [dict get $found name] [dict get $found margin_ps] [dict get $found failing]
} -result {a 80 0}

test latch_forms-3.3 {the larger margin wins its corner, in either order} -body {
    list [larger_margin [list [row C2MOS typ 118] [row TG typ 81] [row C2MOS slow 100] [row TG slow 112]]] \
        [larger_margin [list [row TG typ 81] [row C2MOS typ 118] [row TG slow 112] [row C2MOS slow 100]]]
} -result {{C2MOS 1 TG 1} {TG 1 C2MOS 1}}

test latch_forms-3.4 {equal margins count for neither form} -body {
    larger_margin [list [row C2MOS typ 81] [row TG typ 81]]
} -result {C2MOS 0 TG 0}

test latch_forms-3.5 {a corner with one form fails} -body {
    larger_margin [list [row C2MOS typ 81] [row TG typ 81] [row C2MOS slow 90]]
} -returnCodes error -result {latch study: corner slow has 1 forms, not 2}

test latch_forms-3.6 {a garbled margin fails} -body {
    larger_margin [list [row C2MOS typ 8l] [row TG typ 81]]
} -returnCodes error -result {latch study: the margin of C2MOS at typ must be a whole number of at least 0, got "8l"}

test latch_forms-3.7 {a margin of 0 is taken, one of -1 or with a leading zero fails} -body {
    list [larger_margin [list [row C2MOS typ 0] [row TG typ 1]]] \
        [catch {larger_margin [list [row C2MOS typ -1] [row TG typ 81]]} one] $one \
        [catch {larger_margin [list [row C2MOS typ 81] [row TG typ 081]]} two] $two
} -result {{C2MOS 0 TG 1} 1 {latch study: the margin of C2MOS at typ must be a whole number of at least 0, got "-1"} 1 {latch study: the margin of TG at typ must be a whole number of at least 0, got "081", whose leading zero Tcl reads as octal}}

test latch_forms-4.1 {the alternative form has the bench's ports} -body {
    set channel [open [file join $root study uctile_dff_tg.spice] r]
    set text [read $channel]
    close $channel
    uctile::race::ports $text uctile_dff_tg
} -result {D CKP CKN Q VDD VSS}

cleanupTests
