# Drain capacitance bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic formulas.tcl]
source [file join $root magic cells.tcl]
source [file join $root study extraction.tcl]
source [file join $root benches ngspice.tcl]

namespace eval uctile::drain_bench {
    variable ramp_ns 10
    variable step_ps 10
    # Reference devices: area and perimeter added to a bare device
    variable area_um2 1.0
    variable perimeter_um 10.0
    variable bare_area_um2 1e-6
    variable bare_perimeter_um 1e-6
}

# Split a cell's subcircuit into the lines kept and the wiring capacitance
# on net D, which is left out
proc uctile::drain_bench::strip_drain_wiring {text cell} {
    set kept {}
    set wiring 0.0
    set inside 0
    set dropped 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        }
        if {$inside && [string index $first 0] eq "+" && $dropped} {
            error "a continuation line follows a capacitor that was left out: $line"
        }
        set dropped 0
        if {$inside && [string index $first 0] eq "c"} {
            if {[llength $words] != 4} {
                error "capacitor line not read: $line"
            }
            lassign $words name a b value
            if {[uctile::extraction::on_net $a D] || [uctile::extraction::on_net $b D]} {
                set wiring [expr {$wiring + [uctile::extraction::number $value] * 1e15}]
                set dropped 1
                continue
            }
        }
        lappend kept $line
    }
    return [list [join $kept \n] $wiring]
}

# Write the deck for one cell
proc uctile::drain_bench::deck {cell type finger L header full devices vdd} {
    variable ramp_ns
    variable step_ps
    variable area_um2
    variable perimeter_um
    variable bare_area_um2
    variable bare_perimeter_um
    if {$type eq "nmos"} {
        set rail 0
        set gate 0
    } else {
        set rail vdd
        set gate vdd
    }
    set lines [list "* drain capacitance of $cell" \
        ".include $header" ".include $full" ".include $devices" \
        "Vvdd vdd 0 $vdd"]

    # Bare, area and perimeter reference devices of one finger
    foreach {name ad pd} [list bare $bare_area_um2 $bare_perimeter_um \
            area $area_um2 $bare_perimeter_um perimeter $bare_area_um2 $perimeter_um] {
        lappend lines ".subckt ref_$name D G S" \
            "X0 D G S S sg13_lv_$type w=${finger}u l=${L}u ad=${ad}p pd=${pd}u as=1e-13 ps=1e-6 pre_layout=0" \
            ".ends ref_$name"
    }

    # Ramp every drain
    set probes {total devices bare area perimeter}
    foreach probe $probes {
        lappend lines "V$probe d_$probe 0 pwl(0 0 ${ramp_ns}n $vdd)"
    }
    lappend lines "Xtotal $gate d_total $rail $cell" \
        "Xdevices $gate d_devices $rail ${cell}_devices"
    foreach probe {bare area perimeter} {
        lappend lines "X$probe d_$probe $gate $rail ref_$probe"
    }
    lappend lines ".control" "tran ${step_ps}p ${ramp_ns}n"
    foreach probe $probes {
        lappend lines "meas tran q_$probe integ i(V$probe) from=0 to=${ramp_ns}n"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Measure one cell at the corner that signoff set. Signoff runs this once
# for each corner. The charge into the drain over a 0 to VDD ramp, over
# VDD, is measured with the gate held off and source and bulk at their
# rail, on the extracted cell and on a copy without its drain wiring, and
# the device part is set beside the formula, whose coefficients come from
# single kit devices of the cell's finger width in the same run.
proc uctile::drain_bench::run {root cell} {
    variable area_um2
    variable perimeter_um
    variable bare_area_um2
    variable bare_perimeter_um
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "drain_cap: $name is not set"
        }
    }
    if {![dict exists $::uctile_device_cells $cell]} {
        error "drain_cap: $cell is not a unit-device test cell"
    }
    lassign [dict get $::uctile_device_cells $cell] type W L units d style
    set vdd $::env(SIGNOFF_VDD)
    set dir [file normalize $::env(SIGNOFF_DIR)]

    # Copy the cell without its drain wiring
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    close $channel
    if {[string first ".subckt $cell " $text] < 0} {
        error "drain_cap: $::env(SIGNOFF_NETLIST) holds no subcircuit $cell"
    }
    lassign [strip_drain_wiring $text $cell] kept wiring
    set kept [regsub -all -line "^(\\.subckt|\\.ends)\\s+$cell\\M" $kept "\\1 ${cell}_devices"]
    set devices [file join $dir devices.spice]
    set channel [open $devices w]
    puts $channel $kept
    close $channel

    # Simulate
    set finger [uctile::formulas::finger_width $W $units]
    set text [deck $cell $type $finger $L $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $devices $vdd]
    puts "drain_cap: simulating $cell"
    set output [uctile::ngspice::run $dir drain_cap $text]
    set charges [uctile::ngspice::measures $output {q_total q_devices q_bare q_area q_perimeter}]

    # Turn charge into capacitance (fF); the source current is negative
    set cap [dict create]
    dict for {name charge} $charges {
        dict set cap [string range $name 2 end] [expr {-$charge / $vdd * 1e15}]
    }
    set bare [dict get $cap bare]
    set coefficients [dict create \
        width_ff_per_um [expr {$bare / $finger}] \
        area_ff_per_um2 [expr {([dict get $cap area] - $bare) / ($area_um2 - $bare_area_um2)}] \
        perimeter_ff_per_um [expr {([dict get $cap perimeter] - $bare) / ($perimeter_um - $finger)}]]
    set ad [uctile::formulas::drain_area $W $d]
    set pd [uctile::formulas::drain_perimeter $W $finger $d]
    set predicted [uctile::formulas::drain_cap $W $ad $pd $coefficients]
    set measured [dict get $cap devices]

    # Print the figures
    set figures [dict create \
        cdrain_ff $measured \
        predicted_ff [dict get $predicted total_ff] \
        miss_pct [expr {100.0 * ([dict get $predicted total_ff] - $measured) / $measured}] \
        ctotal_ff [dict get $cap total] \
        cwire_ff $wiring \
        width_term_ff [dict get $predicted width_ff] \
        area_term_ff [dict get $predicted area_ff] \
        perimeter_term_ff [dict get $predicted perimeter_ff]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/drain_cap.tcl CELL"
        exit 2
    }
    if {[catch {uctile::drain_bench::run $root [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
