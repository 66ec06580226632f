# Drain capacitance bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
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

    # Largest miss of the wiring term that the statement of work allows (%)
    variable wiring_limit 10.0

    # Layers of the two metal planes in a cell's own paint, and the layers
    # that hold no metal. Via1 lies on both planes.
    variable planes {
        metal1 {metal1 via1 psubdiffcont nsubdiffcont}
        metal2 {metal2 via1}
    }
    variable no_metal {psubdiff nsubdiff nwell}

    # Nets on the rail side of the drain's wiring: the substrate node that
    # signoff's extraction names when no tap ties it, and ground
    variable substrate_nets {untied_substrate 0}
}

# Split a cell's subcircuit into the lines kept and the wiring capacitance
# on net D, which is left out, and return the latter also by the net on
# the capacitor's other side (a piece NET__n counts as NET)
proc uctile::drain_bench::strip_drain_wiring {text cell} {
    set kept {}
    set wiring 0.0
    set nets [dict create]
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
                set farads [uctile::extraction::number $value $name]
                set wiring [expr {$wiring + $farads * 1e15}]
                set other [expr {[uctile::extraction::on_net $a D] ? $b : $a}]
                regsub {__.*$} $other {} other
                if {![dict exists $nets $other]} {
                    dict set nets $other 0.0
                }
                dict set nets $other [expr {[dict get $nets $other] + $farads * 1e15}]
                set dropped 1
                continue
            }
        }
        lappend kept $line
    }
    return [list [join $kept \n] $wiring $nets]
}

# Split the drain wiring by net into the coupling to the gate and the part
# to the rail, its well and the substrate, which the substrate prediction
# is compared with. Any other net fails.
proc uctile::drain_bench::split_wiring {nets rail} {
    variable substrate_nets
    set gate 0.0
    set ground 0.0
    dict for {net fF} $nets {
        if {$net eq "G"} {
            set gate [expr {$gate + $fF}]
        } elseif {$net eq $rail || $net in $substrate_nets} {
            set ground [expr {$ground + $fF}]
        } else {
            error "drain_cap: wiring from D to $net, which is neither G, $rail nor the substrate"
        }
    }
    return [dict create gate_ff $gate ground_ff $ground]
}

# Kit coefficients

# Return the kit's Magic tech file
proc uctile::drain_bench::tech_file {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "drain_cap: PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech
}

# Read a Magic tech file with every include spliced in at its line, as
# Magic reads it
proc uctile::drain_bench::tech_text {path} {
    if {[catch {open $path r} channel]} {
        error "drain_cap: cannot read tech file $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*include\s+(\S+)\s*$} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {![file exists $included] && [file exists $included.tech]} {
                set included $included.tech
            }
            lappend lines [tech_text $included]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Return the body of one section, from its name alone on a line to "end"
proc uctile::drain_bench::tech_section {text name} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [regexp "^\\s*$name\\s*\$" $line]
        } elseif {[regexp {^\s*end\s*$} $line]} {
            return [join $body \n]
        } else {
            lappend body $line
        }
    }
    error "drain_cap: the tech file has no $name section that ends in \"end\""
}

# Return one lambda in um from the first CIF output style, which Magic
# writes GDS with
proc uctile::drain_bench::lambda_um {text} {
    set body [tech_section $text cifoutput]
    if {![regexp -line {^\s*scalefactor\s+(\S+)\s+nanometers\s*$} $body -> value]} {
        error "drain_cap: the cifoutput section has no scalefactor in nanometers"
    }
    return [expr {[uctile::number drain_cap "the cifoutput scalefactor" $value positive] * 1e-3}]
}

# Return the Metal1 and Metal2 capacitance to substrate per um2 of area and
# per um of edge (fF), from the nominal variant of the extract section,
# which the default extraction style uses. In the kit these are the lines
# "defaultareacap allm1 metal1 35.015", "defaultperimeter allm1 metal1
# 39.585", "defaultareacap allm2 metal2 18.180" and "defaultperimeter allm2
# metal2 34.798" under "variants ()" in ihp-sg13g2-extract.tech, which
# ihp-sg13g2.tech includes as its extract section. They are in aF per um2
# and per um under "units microns".
proc uctile::drain_bench::metal_coefficients {extract} {
    if {![regexp -line {^\s*units\s+microns\s*$} $extract]} {
        error "drain_cap: the extract section does not give its values in microns"
    }

    # Keep the lines that hold for the nominal variant: those before any
    # "variants" line and those under one that lists () or *
    set body {}
    set applies 1
    foreach line [split $extract \n] {
        if {[regexp {^\s*variants\s+(\S+)\s*$} $line -> names]} {
            set names [split $names ,]
            set applies [expr {"()" in $names || "*" in $names}]
        } elseif {$applies} {
            lappend body $line
        }
    }
    set body [join $body \n]

    # Read one value of each kind for each metal
    set coefficients [dict create]
    foreach {metal types} {metal1 allm1 metal2 allm2} {
        foreach {keyword key} {defaultareacap area_ff_per_um2 defaultperimeter perimeter_ff_per_um} {
            set found [regexp -all -inline -line -- "^\\s*$keyword\\s+$types\\s+$metal\\s+(\\S+)\\s*\$" $body]
            if {[llength $found] != 2} {
                error "drain_cap: expected one '$keyword $types $metal' line in the extract section, found [expr {[llength $found] / 2}]"
            }
            set value [uctile::number drain_cap "'$keyword $types $metal'" [lindex $found 1] positive]
            dict set coefficients $metal $key [expr {$value * 1e-3}]
        }
    }
    return $coefficients
}

# Drain metal

# Read the paint and labels of a cell's own .mag, in Magic's internal units
proc uctile::drain_bench::read_mag {path} {
    if {[catch {open $path r} channel]} {
        error "drain_cap: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale\s+([1-9][0-9]*)\s+([1-9][0-9]*)\s*$} $text -> numerator denominator]} {
        error "drain_cap: $path has no magscale line"
    }
    set mag [dict create scale [expr {double($numerator) / $denominator}] rects {} labels {}]
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            rect {
                set box [lrange $words 1 4]
                if {[llength $words] != 5 || [lsearch -not -regexp $box {^-?[0-9]+$}] >= 0} {
                    error "drain_cap: $path:$number: rect not read: $line"
                }
                foreach value $box {
                    uctile::number "drain_cap: $path:$number" "a rect coordinate" $value
                }
                dict lappend mag rects [list $layer {*}$box]
            }
            rlabel {
                set box [lrange $words 2 5]
                if {[llength $words] < 8 || [lsearch -not -regexp $box {^-?[0-9]+$}] >= 0} {
                    error "drain_cap: $path:$number: label not read: $line"
                }
                foreach value $box {
                    uctile::number "drain_cap: $path:$number" "a label coordinate" $value
                }
                dict lappend mag labels [list [lindex $words 7] [lindex $words 1] {*}$box]
            }
        }
    }
    return $mag
}

# True when two boxes overlap or share an edge of some length
proc uctile::drain_bench::Touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$dx >= 0 && $dy >= 0 && $dx + $dy > 0}
}

# Return the metal planes that a layer lies on
proc uctile::drain_bench::Planes {layer} {
    variable planes
    set on {}
    dict for {plane layers} $planes {
        if {$layer in $layers} {
            lappend on $plane
        }
    }
    return $on
}

# True when two lists of planes share one
proc uctile::drain_bench::Shared {a b} {
    foreach plane $a {
        if {$plane in $b} {
            return 1
        }
    }
    return 0
}

# Return the boxes of each metal plane that are joined to a label, found
# through shared edges within a plane and through Via1 between the planes.
# The net must reach no other label.
proc uctile::drain_bench::net_shapes {mag net} {
    variable planes
    variable no_metal

    # List every box with its planes
    set boxes {}
    foreach rect [dict get $mag rects] {
        set layer [lindex $rect 0]
        set on [Planes $layer]
        if {![llength $on]} {
            if {$layer ni $no_metal} {
                error "drain_cap: layer $layer of the cell's own paint is not read"
            }
            continue
        }
        lappend boxes [list $on {*}[lrange $rect 1 4]]
    }

    # Start from the boxes under the label
    set labels [dict get $mag labels]
    set found {}
    foreach label $labels {
        if {[lindex $label 0] ne $net} {
            continue
        }
        set index 0
        foreach box $boxes {
            if {[Shared [lindex $box 0] [Planes [lindex $label 1]]]
                    && [Touch [lrange $label 2 5] [lrange $box 1 4]]} {
                lappend found $index
            }
            incr index
        }
    }
    if {![llength $found]} {
        error "drain_cap: no metal lies under label $net"
    }

    # Grow the net
    set found [lsort -unique $found]
    set queue $found
    while {[llength $queue]} {
        set queue [lassign $queue index]
        set box [lindex $boxes $index]
        set other 0
        foreach candidate $boxes {
            if {$other ni $found && [Shared [lindex $box 0] [lindex $candidate 0]]
                    && [Touch [lrange $box 1 4] [lrange $candidate 1 4]]} {
                lappend found $other
                lappend queue $other
            }
            incr other
        }
    }

    # Refuse a net that reaches another label
    foreach label $labels {
        set name [lindex $label 0]
        if {$name eq $net} {
            continue
        }
        foreach index $found {
            set box [lindex $boxes $index]
            if {[Shared [lindex $box 0] [Planes [lindex $label 1]]]
                    && [Touch [lrange $label 2 5] [lrange $box 1 4]]} {
                error "drain_cap: net $net reaches label $name"
            }
        }
    }

    # Sort the boxes by plane
    set shapes [dict create]
    foreach plane [dict keys $planes] {
        dict set shapes $plane {}
    }
    foreach index [lsort -integer $found] {
        set box [lindex $boxes $index]
        foreach plane [lindex $box 0] {
            dict lappend shapes $plane [lrange $box 1 4]
        }
    }
    return $shapes
}

# Return the area and the outline length of boxes that may share edges but
# must not overlap, as Magic writes one plane's tiles
proc uctile::drain_bench::outline {boxes} {
    set area 0
    set perimeter 0
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "drain_cap: box [lindex $boxes $i] has no area"
        }
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
        incr perimeter [expr {2 * ($x2 - $x1 + $y2 - $y1)}]

        # Take off each edge shared with a later box, from both boxes
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $boxes $j] u1 v1 u2 v2
            set dx [expr {min($x2, $u2) - max($x1, $u1)}]
            set dy [expr {min($y2, $v2) - max($y1, $v1)}]
            if {$dx > 0 && $dy > 0} {
                error "drain_cap: boxes [lindex $boxes $i] and [lindex $boxes $j] overlap"
            }
            if {$dx >= 0 && $dy >= 0} {
                incr perimeter [expr {-2 * ($dx + $dy)}]
            }
        }
    }
    return [list $area $perimeter]
}

# Predict the wiring capacitance to substrate (fF) of the drain net's own
# metal in a cell's .mag, with every box taken as lying over the substrate
proc uctile::drain_bench::predict_wiring {mag coefficients lambda} {
    set unit [expr {$lambda * [dict get $mag scale]}]
    set shapes [net_shapes $mag D]
    set result [dict create]
    set total 0.0
    dict for {plane boxes} $shapes {
        if {![dict exists $coefficients $plane]} {
            error "drain_cap: no coefficients for $plane"
        }
        lassign [outline $boxes] area perimeter
        set area [expr {$area * $unit * $unit}]
        set perimeter [expr {$perimeter * $unit}]
        set fF [expr {$area * [dict get $coefficients $plane area_ff_per_um2]
                      + $perimeter * [dict get $coefficients $plane perimeter_ff_per_um]}]
        dict set result ${plane}_area_um2 $area
        dict set result ${plane}_perimeter_um $perimeter
        dict set result ${plane}_ff $fF
        set total [expr {$total + $fF}]
    }
    dict set result total_ff $total
    return $result
}

# Signed miss of a prediction in percent of the measurement, for this
# bench and the unit-device study
proc uctile::drain_bench::miss {predicted measured} {
    set predicted [uctile::number miss "the predicted value" $predicted]
    set measured [uctile::number miss "the measured value" $measured positive]
    expr {100.0 * ($predicted - $measured) / $measured}
}

# Set the substrate prediction of a cell's drain metal beside its extracted
# wiring from D to the rail, its well and the substrate. The coupling to
# the gate is printed apart, because the prediction holds none.
proc uctile::drain_bench::wiring_figures {magPath techPath nets rail} {
    set tech [tech_text $techPath]
    set coefficients [metal_coefficients [tech_section $tech extract]]
    set predicted [predict_wiring [read_mag $magPath] $coefficients [lambda_um $tech]]
    set extracted [split_wiring $nets $rail]
    set miss [miss [dict get $predicted total_ff] [dict get $extracted ground_ff]]
    dict create \
        wiring_ff [dict get $extracted ground_ff] \
        wiring_predicted_ff [dict get $predicted total_ff] \
        wiring_miss_pct $miss \
        wiring_gate_ff [dict get $extracted gate_ff] \
        wiring_metal1_ff [dict get $predicted metal1_ff] \
        wiring_metal2_ff [dict get $predicted metal2_ff]
}

# Return the line that reports a wiring miss beyond the limit, or nothing
proc uctile::drain_bench::wiring_miss_line {cell figures} {
    variable wiring_limit
    set miss [dict get $figures wiring_miss_pct]
    if {abs($miss) <= $wiring_limit} {
        return ""
    }
    format "drain_cap: MISS %s wiring predicted %.4f fF, extracted %.4f fF, %+.1f %% (limit %g %%)" \
        $cell [dict get $figures wiring_predicted_ff] [dict get $figures wiring_ff] $miss $wiring_limit
}

# Reference devices of one finger width: a bare device, one with drain
# area added and one with drain perimeter added, as name, AD (um2) and
# PD (um)
proc uctile::drain_bench::references {} {
    variable area_um2
    variable perimeter_um
    variable bare_area_um2
    variable bare_perimeter_um
    list bare $bare_area_um2 $bare_perimeter_um \
        area $area_um2 $bare_perimeter_um \
        perimeter $bare_area_um2 $perimeter_um
}

# Drain capacitance per um of W, per um2 of AD and per um of STI edge
# from the capacitance of the three reference devices (fF)
proc uctile::drain_bench::coefficients {bare area perimeter finger} {
    variable area_um2
    variable perimeter_um
    variable bare_area_um2
    dict create \
        width_ff_per_um [expr {$bare / $finger}] \
        area_ff_per_um2 [expr {($area - $bare) / ($area_um2 - $bare_area_um2)}] \
        perimeter_ff_per_um [expr {($perimeter - $bare) / ($perimeter_um - $finger)}]
}

# Write the deck for one cell
proc uctile::drain_bench::deck {cell type finger L header full devices vdd} {
    variable ramp_ns
    variable step_ps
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
    foreach {name ad pd} [references] {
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
    set settings [uctile::ngspice::settings drain_cap]
    dict with settings {}
    if {![dict exists $::uctile_device_cells $cell]} {
        error "drain_cap: $cell is not a unit-device cell"
    }
    lassign [dict get $::uctile_device_cells $cell] type W L units d style

    # Copy the cell without its drain wiring
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {[string first ".subckt $cell " $text] < 0} {
        error "drain_cap: $netlist holds no subcircuit $cell"
    }
    if {[catch {strip_drain_wiring $text $cell} stripped]} {
        error "drain_cap: $netlist: $stripped"
    }
    lassign $stripped kept wiring nets
    set kept [regsub -all -line "^(\\.subckt|\\.ends)\\s+$cell\\M" $kept "\\1 ${cell}_devices"]

    # Predict the drain wiring from the cell's own metal
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    set wiring_figures [wiring_figures [file join $root build mag $cell.mag] [tech_file] $nets $rail]

    # Simulate
    set finger [uctile::formulas::finger_width $W $units]
    set devices [file join $folder devices.spice]
    set text [deck $cell $type $finger $L $header $netlist $devices $vdd]

    # Write the copy only now, once every input has been read and checked,
    # so that a refused run leaves the run folder as it was
    set channel [open $devices w]
    puts $channel $kept
    close $channel
    puts "drain_cap: simulating $cell"
    set output [uctile::ngspice::run $folder drain_cap $text]
    set charges [uctile::ngspice::measures $output {q_total q_devices q_bare q_area q_perimeter}]

    # Turn charge into capacitance (fF); the source current is negative
    set cap [dict create]
    dict for {name charge} $charges {
        dict set cap [string range $name 2 end] [expr {-$charge / $vdd * 1e15}]
    }
    set coefficients [coefficients [dict get $cap bare] [dict get $cap area] [dict get $cap perimeter] $finger]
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
    dict for {name value} [dict merge $figures $wiring_figures] {
        puts [format "%s = %.6g" $name $value]
    }
    set line [wiring_miss_line $cell $wiring_figures]
    if {$line ne ""} {
        puts $line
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
