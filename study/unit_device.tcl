# Unit-device study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root magic formulas.tcl]
source [file join $root magic cells.tcl]
source [file join $root study extraction.tcl]
source [file join $root study report.tcl]
source [file join $root benches drain_cap.tcl]

namespace eval uctile::study {
    namespace export read_size misses pending_keys unlisted compare read_figures wiring_row \
        drain_bench_cells
    # Largest miss that the statement of work allows, in percent
    variable limit 10.0
    variable figures {area_um2 ad_um2 pd_um}
}

# Read the bounding box that the build wrote for a cell
proc uctile::study::read_size {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read cell size $path: $channel"
    }
    set text [string trim [read $channel]]
    close $channel
    if {[llength $text] != 4 || [lindex $text 0] ne "width_um" || [lindex $text 2] ne "height_um"} {
        error "$path: expected 'width_um W height_um H', got '$text'"
    }
    set size [dict create]
    foreach key {width_um height_um} {
        set value [dict get $text $key]
        uctile::number $path $key $value positive
        dict set size $key $value
    }
    return $size
}

# Print a miss below half a hundredth as zero
proc uctile::study::Shown {miss} {
    expr {abs($miss) < 0.005 ? 0.0 : $miss}
}

# Keep the rows whose miss is beyond the limit, worst first
proc uctile::study::misses {rows limit} {
    set found {}
    foreach row $rows {
        if {abs([dict get $row miss]) > $limit + 1e-9} {
            lappend found $row
        }
    }
    return [lsort -real -decreasing -command [list apply {{a b} {
        set x [expr {abs([dict get $a miss])}]
        set y [expr {abs([dict get $b miss])}]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}] $found]
}

# Read the keys of the pending list
proc uctile::study::pending_keys {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read pending list $path: $channel"
    }
    set keys {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s{2,}\S} $line -> key]} {
            close $channel
            error "$path: row without a key and a reason: '$line'"
        }
        lappend keys $key
    }
    close $channel
    return $keys
}

# Return the misses that have no study row on the pending list. A row
# names its key, or takes study:CELL:FIGURE.
proc uctile::study::unlisted {misses keys} {
    set missing {}
    foreach row $misses {
        if {[dict exists $row key]} {
            set key [dict get $row key]
        } else {
            set key "study:[dict get $row cell]:[dict get $row figure]"
        }
        if {$key ni $keys} {
            lappend missing $key
        }
    }
    return $missing
}

# Read the "name = value" figures that a bench printed
proc uctile::study::read_figures {path names} {
    if {[catch {open $path r} channel]} {
        error "cannot read bench output $path: $channel"
    }
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "$path: no figure $name"
        }
        uctile::number $path $name $value
        dict set figures $name $value
    }
    return $figures
}

# Return the cells that the drain-capacitance benches of a signoff
# configuration measure, in its order
proc uctile::study::drain_bench_cells {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read signoff configuration $path: $channel"
    }
    set text [read $channel]
    close $channel
    set cells {}
    foreach {line cell} [regexp -all -inline -line {^\s*command\s*=\s*"tclsh benches/drain_cap\.tcl (\S+)"\s*$} $text] {
        lappend cells $cell
    }
    if {![llength $cells]} {
        error "$path: no bench runs benches/drain_cap.tcl"
    }
    return $cells
}

# Set the bench's wiring prediction beside the extracted wiring to the rail
# side, as a row whose pending key is study:wiring:CELL
proc uctile::study::wiring_row {cell figures} {
    set predicted [dict get $figures wiring_predicted_ff]
    set measured [dict get $figures wiring_ff]
    dict create cell $cell figure wiring_ff key study:wiring:$cell \
        predicted $predicted measured $measured miss [uctile::drain_bench::miss $predicted $measured]
}

# Compare one cell's prediction with its extraction and drawn size
proc uctile::study::compare {cell prediction devices size} {
    set sums [uctile::extraction::drain_sums $devices D]
    set measured [dict create \
        ad_um2 [dict get $sums ad_um2] \
        pd_um [dict get $sums pd_um]]
    if {$size ne ""} {
        dict set measured area_um2 [expr {[dict get $size width_um] * [dict get $size height_um]}]
    }
    set rows {}
    foreach figure $uctile::study::figures {
        if {![dict exists $measured $figure]} {
            continue
        }
        set predicted [dict get $prediction $figure]
        set value [dict get $measured $figure]
        lappend rows [dict create cell $cell figure $figure predicted $predicted \
            measured $value miss [uctile::drain_bench::miss $predicted $value]]
    }
    return $rows
}

# Run the study and write its report
proc uctile::study::main {root} {
    variable limit
    set reportPath [file join $root reports unit_device.md]
    set cells [dict merge $::uctile_device_cells \
        [dict create uctile_halo_test $::uctile_halo_device]]
    set names [dict keys $cells]
    set corner typ

    puts "unit_device: extracting [join $names {, }]"
    set extract [list signoff extract signoff/devices.toml {*}$names]
    cd $root
    if {[catch {exec {*}$extract 2>@1} output]} {
        error "unit_device: '[join $extract]' failed:\n$output"
    }

    # Compare each cell
    set rows {}
    set zero {}
    foreach name $names {
        set devices [uctile::extraction::read_netlist [file join $root build extracted $name.spice]]
        set prediction [uctile::formulas::predict {*}[dict get $cells $name]]
        if {$name eq "uctile_halo_test"} {
            set size ""
        } else {
            set size [read_size [file join $root build size $name.size]]
        }
        lappend rows {*}[compare $name $prediction $devices $size]
        lappend zero {*}[lmap device [uctile::extraction::zero_area $devices] {
            string cat $name/$device
        }]
        puts "unit_device: compared $name, [llength $devices] devices"
    }
    if {[llength $zero]} {
        error "unit_device: devices with AS or AD of zero: [join $zero {, }]"
    }

    # Measure the drain capacitance of each device cell at the typical corner
    set terms {cdrain_ff predicted_ff cwire_ff width_term_ff area_term_ff perimeter_term_ff
        wiring_ff wiring_predicted_ff wiring_gate_ff wiring_metal1_ff wiring_metal2_ff}
    set capacitance {}
    set wiringRows {}
    set wiringTable {}
    set drainDevice [dict create]
    set drainTotal [dict create]
    set measured [drain_bench_cells [file join $root signoff devices.toml]]
    foreach name $measured {
        if {![dict exists $::uctile_device_cells $name]} {
            error "unit_device: signoff/devices.toml measures $name, which is not a unit-device cell"
        }
        set bench drain_cap_[string range $name 7 end]
        set simulate [list signoff sim signoff/devices.toml $bench --corner $corner]
        puts "unit_device: [join $simulate]"
        if {[catch {exec {*}$simulate 2>@1} output]} {
            error "unit_device: '[join $simulate]' failed:\n$output"
        }
        set log [file join $root build signoff devices.sim.$bench spec $bench $corner command.log]
        set figures [read_figures $log $terms]
        lappend rows [dict create cell $name figure cdrain_ff \
            predicted [dict get $figures predicted_ff] measured [dict get $figures cdrain_ff] \
            miss [uctile::drain_bench::miss [dict get $figures predicted_ff] [dict get $figures cdrain_ff]]]
        dict set drainDevice $name [dict get $figures cdrain_ff]
        dict set drainTotal $name [expr {[dict get $figures cdrain_ff] + [dict get $figures cwire_ff]}]
        lappend capacitance [format "| %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $name \
            {*}[lmap term {width_term_ff area_term_ff perimeter_term_ff predicted_ff cdrain_ff cwire_ff} {
                dict get $figures $term
            }]]
        set wiring [wiring_row $name $figures]
        lappend wiringRows $wiring
        lappend wiringTable [format "| %s | %.4f | %.4f | %.4f | %.4f | %+.1f | %.4f |" $name \
            {*}[lmap term {wiring_metal1_ff wiring_metal2_ff wiring_predicted_ff wiring_ff} {
                dict get $figures $term
            }] [Shown [dict get $wiring miss]] [dict get $figures wiring_gate_ff]]
    }
    set found [misses $rows $limit]
    set wiringFound [misses $wiringRows $limit]
    set missing [unlisted [concat $found $wiringFound] [pending_keys [file join $root signoff pending]]]

    # Tabulate
    set table {}
    foreach row $rows {
        lappend table [format "| %s | %s | %.4f | %.4f | %+.2f |" \
            [dict get $row cell] [dict get $row figure] [dict get $row predicted] \
            [dict get $row measured] [Shown [dict get $row miss]]]
    }
    if {[llength $found]} {
        set missText [join [lmap row $found {
            format "- %s %s: %+.2f %%" [dict get $row cell] [dict get $row figure] [dict get $row miss]
        }] \n]
    } else {
        set missText "None of the [llength $rows] figures in the table misses by more than $limit %. The drain wiring is compared on its own below."
    }
    if {[llength $wiringFound]} {
        set wiringMissText [join [lmap row $wiringFound {
            format "- %s: %+.1f %% (predicted %.4f fF, extracted %.4f fF), pending key %s" \
                [dict get $row cell] [dict get $row miss] [dict get $row predicted] [dict get $row measured] [dict get $row key]
        }] \n]
    } else {
        set wiringMissText "None of the [llength $wiringRows] cells misses by more than $limit %."
    }
    set ad [dict create]
    set pd [dict create]
    foreach row $rows {
        switch -- [dict get $row figure] {
            ad_um2 { dict set ad [dict get $row cell] [dict get $row measured] }
            pd_um { dict set pd [dict get $row cell] [dict get $row measured] }
        }
    }
    set drivers {}
    foreach name [dict keys $::uctile_driver_devices] {
        if {$name ni $measured} {
            error "unit_device: no drain-capacitance bench measures $name"
        }
        lassign [dict get $::uctile_driver_devices $name] type W L units d style
        lappend drivers [format "| %s | %s | %.1f | %s | %d | %.4f | %.2f | %.3f | %.3f |" $name \
            [string toupper $type] $W $style $units [dict get $ad $name] [dict get $pd $name] \
            [dict get $drainDevice $name] [dict get $drainTotal $name]]
    }
    set tech [uctile::drain_bench::tech_text [uctile::drain_bench::tech_file]]
    set metals [uctile::drain_bench::metal_coefficients [uctile::drain_bench::tech_section $tech extract]]
    set kit [lmap {metal key} {metal1 area_ff_per_um2 metal1 perimeter_ff_per_um metal2 area_ff_per_um2 metal2 perimeter_ff_per_um} {
        format %.3f [expr {1e3 * [dict get $metals $metal $key]}]
    }]
    set commit [uctile::report::commit_label $root $reportPath]
    set text [subst {# Unit device: prediction against extraction

Made by `tclsh study/unit_device.tcl` (or `make study`) from the project root at commit $commit. It ran `[join $extract]`, read each `build/extracted/CELL.spice`, and summed AD and PD over every device terminal on net D. The area is the bounding box that `make` recorded from Magic in `build/size/CELL.size`, the figure that signoff reports as CELL.area_um2. The prediction is `uctile::formulas::predict` with the cell's own arguments. The halo test cell adds a via stack and lines beside its device, so only its AD and PD are compared. The drain capacitance (cdrain_ff) is the device part that the bench `benches/drain_cap.tcl` measured at the $corner corner through `signoff sim signoff/devices.toml drain_cap_CELL --corner $corner`, with every wiring capacitor on the drain net left out, against `uctile::formulas::drain_cap`.

| cell | figure | predicted | extracted | miss (%) |
|---|---|---|---|---|
[join $table \n]

## Drain capacitance at the $corner corner

The prediction is the sum of a width term, an area term (AD) and a perimeter term (the STI edge, PD less W). Their coefficients are the drain charge per um of W, per um2 of AD and per um of STI edge of single kit devices of the cell's finger width, simulated in the same run. AD and PD are the formulas' own. The wiring on the drain net, left out of both sides, is shown for scale. All values are in fF.

| cell | width term | area term | perimeter term | predicted | extracted devices | drain wiring |
|---|---|---|---|---|---|---|
[join $capacitance \n]

## Misses beyond $limit %

$missText

## Drain wiring

The bench also predicts the wiring capacitance of the drain net from the metal that `uctile::unit_device` paints on it. It reads the boxes joined to the D label in the cell's own paint in `build/mag/CELL.mag` (the Metal1 drain pads, the Via1 cuts, the Metal2 drain bus and, in a tiled NMOS, the Metal2 drain strap of the crossing column) and takes each box as lying over the substrate. The Metal1 and Metal2 terms are the area times the kit's `defaultareacap` plus the outline times its `defaultperimeter`, read from the nominal variant of the extract section that `ihp-sg13g2.tech` includes ([lindex $kit 0] aF/um2 and [lindex $kit 1] aF/um for Metal1, [lindex $kit 2] aF/um2 and [lindex $kit 3] aF/um for Metal2). The generator's Metal1 on the drain contact strips lies in the device subcell and is left out.

The extracted wiring that the bench strips from net D also holds coupling to other nets, which a prediction to substrate cannot hold. The coupling to the gate (last column) is therefore left out of the comparison, and the prediction is compared with the wiring from D to the rail, its well and the substrate. That part still holds the sidewall coupling from the drain metal to the source straps and the rail, because they are on the same node as the substrate (the NMOS taps tie the substrate to VSS, and the PMOS NWell is VDD), so Magic's netlist cannot separate them. It also reflects the shielding of the bus by the diffusion, the gates and the Metal1 below it, which the prediction ignores. The extraction does not change with the corner. All values are in fF.

| cell | Metal1 term | Metal2 term | predicted | extracted to rail and substrate | miss (%) | coupling to G |
|---|---|---|---|---|---|---|
[join $wiringTable \n]

Misses beyond $limit %:

$wiringMissText

## Styles compared

For the same W and d, the finger and tiled NMOS have extracted drain areas of [format %.4f [dict get $ad uctile_ndev_finger]] and [format %.4f [dict get $ad uctile_ndev_tiled]] um2, and drain perimeters of [format %.2f [dict get $pd uctile_ndev_finger]] and [format %.2f [dict get $pd uctile_ndev_tiled]] um. The PMOS pair has [format %.4f [dict get $ad uctile_pdev_finger]] and [format %.4f [dict get $ad uctile_pdev_tiled]] um2, and [format %.2f [dict get $pd uctile_pdev_finger]] and [format %.2f [dict get $pd uctile_pdev_tiled]] um. A rectangular unit puts each drain strip between two fingers, as the finger style does, so the drain area depends only on W, d and c, and the tiled style adds the strip ends of its extra fingers to the perimeter. With the wiring on the drain net, the drain carries [format %.2f [dict get $drainTotal uctile_ndev_tiled]] fF in the tiled NMOS against [format %.2f [dict get $drainTotal uctile_ndev_finger]] fF in the finger NMOS, and [format %.2f [dict get $drainTotal uctile_pdev_tiled]] against [format %.2f [dict get $drainTotal uctile_pdev_finger]] fF for the PMOS, at the $corner corner.

The last-stage devices of the clock drivers compare as follows, with the drain capacitance of the devices alone and with the drain wiring at the $corner corner (fF).

| cell | type | W (um) | style | units | AD (um2) | PD (um) | devices | with wiring |
|---|---|---|---|---|---|---|---|---|
[join $drivers \n]
}]
    uctile::report::write $reportPath $text
    puts $text
    puts "unit_device: wrote reports/unit_device.md"

    foreach row [concat $found $wiringFound] {
        puts [format "unit_device: MISS %s %s %+.2f %%" [dict get $row cell] [dict get $row figure] [dict get $row miss]]
    }
    if {[llength $missing]} {
        error "unit_device: misses without a row in signoff/pending: [join $missing {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uctile::study::main $root} message]} {
        puts stderr $message
        exit 1
    }
}
