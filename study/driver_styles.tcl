# Clock driver styles study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root magic formulas.tcl]
source [file join $root magic cells.tcl]
source [file join $root study extraction.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root benches drain_cap.tcl]
source [file join $root char specify.tcl]
source [file join $root study report.tcl]

namespace eval uctile::driver_styles {
    # Drives and the bit slices each one serves
    variable drives {x1 4 x2 8}
    variable styles {finger tiled}
    variable stages {n p ckn_n ckn_p}
    variable stage_names {n "CKP NMOS" p "CKP PMOS" ckn_n "CKN NMOS" ckn_p "CKN PMOS"}
    variable bit uctile_dff
    # Input of CKP's last stage, which VDD also charges once a cycle
    variable internal_net ckb
    variable corners {typ_1p20V_25C slow_1p08V_125C}

    # CK of the energy runs: period, 20 to 80 % transition and the cycles
    # run before the measured one (ns)
    variable period_ns 2.0
    variable ck_transition_ns 0.1
    variable settle_cycles 1
    variable leak_window_ns 0.2
    variable edge_margin_ns 0.05
    variable energy_step_ps 1

    # Drain ramp of the drain-capacitance run
    variable drain_ramp_ns 10
    variable drain_step_ps 10

    # Crossover search over the drain contact distance d (um), from Cnt.f
    variable crossover_range {0.11 2.0}
    variable crossover_step_um 0.01
    variable crossover_resolution_um 1e-4
}

proc uctile::driver_styles::Fail {message} {
    error "driver_styles: $message"
}

proc uctile::driver_styles::read_text {path} {
    if {![file readable $path]} {
        Fail "missing input $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc uctile::driver_styles::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Name the cells of a driver and of its last stages
proc uctile::driver_styles::driver {style drive} {
    return uctile_ckdrv_${style}_$drive
}

proc uctile::driver_styles::stage_cell {style drive stage} {
    return uctile_ckdrv_${style}_${drive}_$stage
}

# Area of a cell's abstract (um2)
proc uctile::driver_styles::lef_area {text cell} {
    if {[catch {uctile::specify::lef_size $text $cell} size]} {
        Fail $size
    }
    lassign $size width height
    expr {$width * $height}
}

# The abstract just built, or else the committed one
proc uctile::driver_styles::lef_path {root cell} {
    foreach folder {{build lef} lef} {
        set path [file join $root {*}$folder $cell.lef]
        if {[file readable $path]} {
            return $path
        }
    }
    Fail "missing input: no abstract of $cell in build/lef or lef"
}

# Sum of every extracted capacitor with an end on a net (fF)
proc uctile::driver_styles::wiring_cap {capacitors net} {
    set sum 0.0
    set count 0
    foreach capacitor $capacitors {
        if {[uctile::extraction::on_net [dict get $capacitor a] $net]
                || [uctile::extraction::on_net [dict get $capacitor b] $net]} {
            set sum [expr {$sum + [dict get $capacitor fF]}]
            incr count
        }
    }
    if {!$count} {
        Fail "no extracted capacitor is on net $net"
    }
    return $sum
}

# Sum AD and PD of the last stages over their drain nets. Each stage is a
# dict of its cell, its unit-device arguments and its extracted devices.
# The gate width on the drain must be the cell's W, so that a device that
# went missing in extraction fails here.
proc uctile::driver_styles::stage_sums {given} {
    variable stages
    set area 0.0
    set perimeter 0.0
    foreach name $stages {
        if {![dict exists $given $name]} {
            Fail "no last stage $name"
        }
        set stage [dict get $given $name]
        set cell [dict get $stage cell]
        set devices [dict get $stage devices]
        set W [lindex [dict get $stage spec] 1]
        if {[catch {uctile::extraction::drain_sums $devices D} sums]} {
            Fail "$cell: $sums"
        }
        set width 0.0
        foreach device $devices {
            if {[uctile::extraction::on_net [dict get $device d] D] || [uctile::extraction::on_net [dict get $device s] D]} {
                set multiplier [expr {[dict exists $device m] ? [dict get $device m] : 1}]
                set width [expr {$width + $multiplier * [dict get $device w]}]
            }
        }
        if {abs($width - $W) > 1e-6} {
            Fail "$cell has [format %g $width] um of gate on its drain, expected W $W um"
        }
        set area [expr {$area + [dict get $sums ad_um2]}]
        set perimeter [expr {$perimeter + [dict get $sums pd_um]}]
    }
    dict create ad_um2 $area pd_um $perimeter
}

# The formulas' AD and PD of the same stages
proc uctile::driver_styles::predicted_sums {specs} {
    set area 0.0
    set perimeter 0.0
    foreach spec $specs {
        set prediction [uctile::formulas::predict {*}$spec]
        set area [expr {$area + [dict get $prediction ad_um2]}]
        set perimeter [expr {$perimeter + [dict get $prediction pd_um]}]
    }
    dict create ad_um2 $area pd_um $perimeter
}

# Liberty

proc uctile::driver_styles::liberty_cell {library name where} {
    set found [uctile::specify::groups $library cell $name]
    if {[llength $found] != 1} {
        Fail "no Liberty of $name in build/lib ($where has [llength $found] cells of that name)"
    }
    return [lindex $found 0]
}

# Capacitance of a pin (fF) from a library that counts it in pF
proc uctile::driver_styles::pin_cap {library cell pin} {
    set unit {}
    if {[dict exists $library complex capacitive_load_unit]} {
        set unit [lmap word [dict get $library complex capacitive_load_unit] {string tolower [string trim $word]}]
    }
    if {$unit ne {1 pf}} {
        Fail "the Liberty counts capacitance in '$unit', not 1 pF"
    }
    set group [uctile::specify::pin $cell $pin]
    set value [uctile::specify::attribute $group capacitance]
    expr {[uctile::number driver_styles "the capacitance of pin $pin" $value positive] * 1e3}
}

# Load of a drive on each phase: its bits' clock pin capacitance (fF)
proc uctile::driver_styles::phase_loads {library bitCell bits} {
    dict create \
        ckp [expr {$bits * [pin_cap $library $bitCell CKP]}] \
        ckn [expr {$bits * [pin_cap $library $bitCell CKN]}]
}

# Value of a one-variable table at x, straight between its points
proc uctile::driver_styles::at_index {table x} {
    set index [lindex [dict get $table index] 0]
    set values [dict get $table values]
    if {[llength [dict get $table index]] != 1} {
        Fail "a table of [llength [dict get $table index]] variables where one was expected"
    }
    if {$x < [lindex $index 0] - 1e-12 || $x > [lindex $index end] + 1e-12} {
        Fail "$x is outside the table's index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set x0 [lindex $index $i]
        set x1 [lindex $index $i+1]
        if {$x <= $x1 + 1e-12} {
            set y0 [lindex $values $i]
            set y1 [lindex $values $i+1]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    lindex $values end
}

# Internal energy of CK over one cycle, rise plus fall (fJ from pJ)
proc uctile::driver_styles::internal_energy {library cell transition} {
    set group [uctile::specify::pin $cell CK]
    set power [uctile::specify::groups $group internal_power]
    if {[llength $power] != 1} {
        Fail "pin CK of [lindex [dict get $cell args] 0] has [llength $power] internal_power groups"
    }
    set sum 0.0
    foreach name {rise_power fall_power} {
        set table [uctile::specify::table $library [lindex $power 0] $name]
        set sum [expr {$sum + [at_index $table $transition]}]
    }
    expr {$sum * 1e3}
}

# Energy runs

# CK wave of a run: the PWL points, and the measured cycle, which runs
# from just before a rising ramp to just before the next one, with the
# leakage taken over the end of its high and of its low half (ns)
proc uctile::driver_styles::clock_wave {vdd period transition settle} {
    variable leak_window_ns
    variable edge_margin_ns
    set ramp [expr {$transition / 0.6}]
    set points [list 0 0]
    for {set cycle 0} {$cycle <= $settle} {incr cycle} {
        set rise [expr {$period / 4.0 + $cycle * $period}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points [expr {$rise - $ramp / 2}] 0 [expr {$rise + $ramp / 2}] $vdd \
            [expr {$fall - $ramp / 2}] $vdd [expr {$fall + $ramp / 2}] 0
    }
    set start [expr {$period / 4.0 + $settle * $period - $ramp / 2 - $edge_margin_ns}]
    set end [expr {$start + $period}]
    set high_end [expr {$start + $period / 2.0}]
    dict create points $points ramp $ramp period $period start $start end $end \
        high [list [expr {$high_end - $leak_window_ns}] $high_end] \
        low [list [expr {$end - $leak_window_ns}] $end]
}

proc uctile::driver_styles::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %.6gn $time] [format %.6g $value]
    }
    return "pwl([join $words { }])"
}

proc uctile::driver_styles::Ns {value} {
    format %.6gn $value
}

# Measures of the supply charge over the cycle and the leakage current
proc uctile::driver_styles::energy_lines {wave source} {
    lassign [dict get $wave high] high_from high_to
    lassign [dict get $wave low] low_from low_to
    list \
        "meas tran supply integ i($source) from=[Ns [dict get $wave start]] to=[Ns [dict get $wave end]]" \
        "meas tran leak_high avg i($source) from=[Ns $high_from] to=[Ns $high_to]" \
        "meas tran leak_low avg i($source) from=[Ns $low_from] to=[Ns $low_to]"
}

# Energy drawn from the supply over the cycle less its leakage (fJ). The
# measures come as ngspice prints them, negative while the supply
# delivers. Each half of the cycle leaks at its own current.
proc uctile::driver_styles::cycle_energy {output vdd period} {
    set values [uctile::ngspice::measures $output {supply leak_high leak_low}]
    dict with values {}
    set leakage [expr {($leak_high + $leak_low) * $period * 1e-9 / 2.0}]
    expr {-($supply - $leakage) * $vdd * 1e15}
}

# Energy beyond the charging of the loads, C V^2 for each phase (fJ)
proc uctile::driver_styles::own_energy {energy loads vdd} {
    expr {$energy - ([dict get $loads ckp] + [dict get $loads ckn]) * $vdd * $vdd}
}

proc uctile::driver_styles::energy_deck {header netlist cell order vdd loads wave} {
    variable energy_step_ps
    set lines [list "* energy per CK cycle of $cell" $header ".include $netlist" \
        "Vvdd vdd 0 $vdd" "Vvss vss 0 0" \
        "Vck ck 0 [pwl [dict get $wave points]]" \
        "Xdut [string tolower [join $order { }]] $cell" \
        [format "Cckp ckp 0 %.6gf" [dict get $loads ckp]] \
        [format "Cckn ckn 0 %.6gf" [dict get $loads ckn]] \
        ".control" \
        [format "tran %gp %.6gn 0 5p" $energy_step_ps [dict get $wave end]]]
    lappend lines {*}[energy_lines $wave vvdd] ".endc" ".end"
    join $lines \n
}

# Drain capacitance runs

# A device card of an extracted device with its nets renamed
proc uctile::driver_styles::device_card {name device nodes} {
    set terminals {}
    foreach terminal {d g s b} {
        set net [dict get $device $terminal]
        if {[uctile::extraction::on_net $net D]} {
            set net D
        }
        if {![dict exists $nodes $net]} {
            Fail "device [dict get $device name] has terminal $terminal on net $net, which the run does not drive"
        }
        lappend terminals [dict get $nodes $net]
    }
    set card "X$name [join $terminals { }] [dict get $device model]"
    foreach {key unit} {w u l u ad p pd u as p ps u} {
        append card [format " %s=%.6g%s" $key [dict get $device $key] $unit]
    }
    if {[dict exists $device m]} {
        append card " m=[dict get $device m]"
    }
    append card " pre_layout=0"
}

proc uctile::driver_styles::reference_key {type finger} {
    format "%s %.4f" $type $finger
}

# One run of every last-stage cell's devices, every capacitor left out,
# and of the reference devices of each type and finger width. Each gate is
# held off and each source and bulk at its rail while the drain is ramped
# from 0 to VDD.
proc uctile::driver_styles::drain_deck {header vdd cells} {
    variable drain_ramp_ns
    variable drain_step_ps
    set lines [list "* device drain capacitance of the clock drivers' last stages" $header "Vvdd vdd 0 $vdd"]
    set probes {}
    set references {}
    dict for {cell stage} $cells {
        lassign [dict get $stage spec] type W L units
        set rail [expr {$type eq "nmos" ? 0 : "vdd"}]
        set nodes [dict create D d_$cell G $rail VSS 0 VDD vdd]
        set number 0
        foreach device [dict get $stage devices] {
            lappend lines [device_card ${cell}_[incr number] $device $nodes]
        }
        lappend probes $cell
        set finger [uctile::formulas::finger_width $W $units]
        dict set references [reference_key $type $finger] [list $type $finger $L $rail]
    }
    set index 0
    dict for {key reference} $references {
        lassign $reference type finger L rail
        foreach {name ad pd} [uctile::drain_bench::references] {
            set probe ref${index}_$name
            lappend lines "X$probe d_$probe $rail $rail $rail sg13_lv_$type w=${finger}u l=${L}u ad=${ad}p pd=${pd}u as=1e-13 ps=1e-6 pre_layout=0"
            lappend probes $probe
        }
        incr index
    }
    foreach probe $probes {
        lappend lines "V$probe d_$probe 0 pwl(0 0 ${drain_ramp_ns}n $vdd)"
    }
    lappend lines ".control" "tran ${drain_step_ps}p ${drain_ramp_ns}n"
    foreach probe $probes {
        lappend lines "meas tran q_$probe integ i(V$probe) from=0 to=${drain_ramp_ns}n"
    }
    lappend lines ".endc" ".end"
    dict create deck [join $lines \n] probes $probes references [dict keys $references]
}

# Capacitance of each probe (fF) from the charge its ramp delivered
proc uctile::driver_styles::drain_caps {output probes vdd} {
    set names [lmap probe $probes {string cat q_ $probe}]
    set caps [dict create]
    dict for {name charge} [uctile::ngspice::measures $output $names] {
        dict set caps [string range $name 2 end] [expr {-$charge / $vdd * 1e15}]
    }
    return $caps
}

# The formulas' device drain capacitance of a set of stages at contact
# distance d (fF), each with the coefficients of its type and finger width
proc uctile::driver_styles::formula_cap {specs d coefficients} {
    set sum 0.0
    foreach spec $specs {
        lassign $spec type W L units
        set finger [uctile::formulas::finger_width $W $units]
        set key [reference_key $type $finger]
        if {![dict exists $coefficients $key]} {
            Fail "no drain coefficients of $key um"
        }
        set ad [uctile::formulas::drain_area $W $d]
        set pd [uctile::formulas::drain_perimeter $W $finger $d]
        set terms [uctile::formulas::drain_cap $W $ad $pd [dict get $coefficients $key]]
        set sum [expr {$sum + [dict get $terms total_ff]}]
    }
    return $sum
}

# Difference of the tiled and finger stages at d (fF)
proc uctile::driver_styles::style_difference {finger tiled coefficients d} {
    expr {[formula_cap $tiled $d $coefficients] - [formula_cap $finger $d $coefficients]}
}

# Find where a command of d changes sign between low and high: scan in
# steps, then halve the step that holds the change. A zero at either end
# counts as a crossover.
proc uctile::driver_styles::crossover {command low high step resolution} {
    foreach {name value} [list low $low high $high step $step resolution $resolution] {
        uctile::number driver_styles "the crossover $name" $value
    }
    if {$low >= $high || $step <= 0 || $resolution <= 0} {
        Fail "the crossover range $low to $high in steps of $step is empty"
    }
    set a $low
    set fa [{*}$command $a]
    if {$fa == 0} {
        return [dict create result found d_um $a]
    }
    set count [expr {int(ceil(($high - $low) / $step - 1e-9))}]
    for {set i 1} {$i <= $count} {incr i} {
        set b [expr {$i == $count ? $high : $low + $i * $step}]
        set fb [{*}$command $b]
        if {$fb == 0} {
            return [dict create result found d_um $b]
        }
        if {($fa < 0) != ($fb < 0)} {
            while {$b - $a > $resolution} {
                set middle [expr {($a + $b) / 2.0}]
                set fm [{*}$command $middle]
                if {$fm == 0} {
                    return [dict create result found d_um $middle]
                }
                if {($fa < 0) == ($fm < 0)} {
                    set a $middle
                    set fa $fm
                } else {
                    set b $middle
                }
            }
            return [dict create result found d_um [expr {($a + $b) / 2.0}]]
        }
        set a $b
        set fa $fb
    }
    dict create result none
}

# Inputs

# Read and check every input before anything is simulated
proc uctile::driver_styles::inputs {root} {
    variable drives
    variable styles
    variable stages
    variable corners
    variable bit
    set inputs [dict create drivers {} libraries {}]

    foreach {drive bits} $drives {
        foreach style $styles {
            set cell [driver $style $drive]
            set path [file join $root build extracted $cell.spice]
            read_text $path
            set entry [dict create netlist $path \
                capacitors [dict get [uctile::extraction::read_parasitics $path] capacitors]]
            set lef [lef_path $root $cell]
            dict set entry lef $lef
            dict set entry area_um2 [lef_area [read_text $lef] $cell]
            foreach stage $stages {
                set name [stage_cell $style $drive $stage]
                if {![dict exists $::uctile_driver_devices $name]} {
                    Fail "magic/cells.tcl has no device cell $name"
                }
                set stagePath [file join $root build extracted $name.spice]
                read_text $stagePath
                set devices [uctile::extraction::read_netlist $stagePath]
                set zero [uctile::extraction::zero_area $devices]
                if {[llength $zero]} {
                    Fail "$stagePath has devices with AS or AD of zero: [join $zero {, }]"
                }
                dict set entry stages $stage [dict create cell $name \
                    spec [dict get $::uctile_driver_devices $name] devices $devices]
            }
            dict set inputs drivers $cell $entry
        }
    }

    foreach corner $corners {
        set path [file join $root build lib uctile_$corner.lib]
        set library [uctile::specify::read_liberty [read_text $path]]
        set where [file join build lib uctile_$corner.lib]
        liberty_cell $library $bit $where
        foreach {drive bits} $drives {
            foreach style $styles {
                liberty_cell $library [driver $style $drive] $where
            }
        }
        dict set inputs libraries $corner [dict create path $path library $library]
    }
    return $inputs
}

# Report

proc uctile::driver_styles::Row {label finger tiled format} {
    set signed [string map {% %+} $format]
    set difference [format $signed [expr {$tiled - $finger}]]
    if {[regexp {^[+-][0.]+$} $difference]} {
        set difference [string range $difference 1 end]
    }
    format "| %s | $format | $format | %s |" $label $finger $tiled $difference
}

proc uctile::driver_styles::drive_table {figures} {
    set f [dict get $figures finger]
    set t [dict get $figures tiled]
    set rows [list "| figure | finger | tiled | tiled less finger |" "|---|---|---|---|"]
    foreach {label key format} {
        "area, LEF SIZE (um2)" area_um2 %.2f
        "AD of the last stages, extracted (um2)" ad_um2 %.4f
        "AD, formulas (um2)" ad_predicted_um2 %.4f
        "PD of the last stages, extracted (um)" pd_um %.3f
        "PD, formulas (um)" pd_predicted_um %.3f
        "device drain capacitance, typ, simulated (fF)" drain_ff %.3f
        "device drain capacitance, typ, formulas (fF)" drain_predicted_ff %.3f
        "wiring capacitance on CKP (fF)" wire_ckp_ff %.3f
        "wiring capacitance on CKN (fF)" wire_ckn_ff %.3f
        "wiring capacitance on ckb, the input of CKP's last stage (fF)" wire_internal_ff %.3f
        "CK pin capacitance, typ (fF)" ck_ff %.3f
        "energy per cycle with the load, typ (fJ)" energy_typ_1p20V_25C %.2f
        "energy per cycle with the load, slow (fJ)" energy_slow_1p08V_125C %.2f
        "energy beyond the load's C V^2, typ (fJ)" own_typ_1p20V_25C %.2f
        "energy beyond the load's C V^2, slow (fJ)" own_slow_1p08V_125C %.2f
        "Liberty CK internal energy, typ, 2 fF a phase (fJ)" internal_fj %.2f
    } {
        lappend rows [Row $label [dict get $f $key] [dict get $t $key] $format]
    }
    join $rows \n
}

proc uctile::driver_styles::Percent {part whole} {
    expr {100.0 * $part / $whole}
}

# Plain words on one drive: which style draws less, and what the
# difference in capacitance charged from VDD is made of
proc uctile::driver_styles::verdict {drive figures vdd} {
    variable internal_net
    set f [dict get $figures finger]
    set t [dict get $figures tiled]
    set typ [expr {[dict get $t energy_typ_1p20V_25C] - [dict get $f energy_typ_1p20V_25C]}]
    set slow [expr {[dict get $t energy_slow_1p08V_125C] - [dict get $f energy_slow_1p08V_125C]}]
    set drain [expr {[dict get $t drain_ff] - [dict get $f drain_ff]}]
    set phases [expr {[dict get $t wire_ckp_ff] + [dict get $t wire_ckn_ff]
                      - [dict get $f wire_ckp_ff] - [dict get $f wire_ckn_ff]}]
    set internal [expr {[dict get $t wire_internal_ff] - [dict get $f wire_internal_ff]}]
    set lower [expr {$typ > 0 ? "finger" : "tiled"}]
    set higher [expr {$typ > 0 ? "tiled" : "finger"}]
    set text [format "At %s the %s driver draws %.2f fJ (%.1f %%) less per cycle than the %s one at typ" \
        $drive $lower [expr {abs($typ)}] \
        [Percent [expr {abs($typ)}] [dict get $figures $higher energy_typ_1p20V_25C]] $higher]
    if {($slow > 0) == ($typ > 0)} {
        append text [format ", and %.2f fJ less at slow." [expr {abs($slow)}]]
    } else {
        append text [format ", but %.2f fJ more at slow." [expr {abs($slow)}]]
    }
    append text [format " Tiling changes the device drain capacitance of the last stages by %+.2f fF, the wiring on the two phases (CKP and CKN together) by %+.2f fF and the wiring on %s by %+.2f fF." \
        $drain $phases $internal_net $internal]
    set counted [expr {($drain + $phases + $internal) * $vdd * $vdd}]
    if {abs($counted) <= abs($typ)} {
        append text [format " Charged once a cycle from VDD at %.2f V, these come to %+.2f fJ of the %+.2f fJ measured at typ," \
            $vdd $counted $typ]
        append text " and the rest is what a count of capacitance leaves out, such as the current through both devices of a stage during an edge."
    } else {
        append text [format " Charged once a cycle from VDD at %.2f V, these come to %+.2f fJ, more than the %+.2f fJ measured at typ, so the count overstates the difference." \
            $vdd $counted $typ]
    }
    if {abs($phases + $internal) > abs($drain)} {
        append text " The wiring, not the drain capacitance of the devices, sets the difference."
    } else {
        append text " The drain capacitance of the devices, not the wiring, sets the difference."
    }
    set area [expr {[dict get $t area_um2] - [dict get $f area_um2]}]
    append text [format " The tiled driver is also %.2f um2 %s than the finger one." [expr {abs($area)}] \
        [expr {$area >= 0 ? "larger" : "smaller"}]]
    return $text
}

# Range of each coefficient over the reference devices
proc uctile::driver_styles::coefficient_range {coefficients name} {
    set values [lmap key [dict keys $coefficients] {dict get $coefficients $key $name}]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc uctile::driver_styles::stage_table {} {
    variable drives
    variable stages
    variable stage_names
    set rows [list "| last stage | W at x1 (um) | units at x1, finger / tiled | W at x2 (um) | units at x2, finger / tiled |" \
        "|---|---|---|---|---|"]
    foreach stage $stages {
        set row "| [dict get $stage_names $stage] |"
        foreach {drive bits} $drives {
            lassign [dict get $::uctile_driver_devices [stage_cell finger $drive $stage]] type W L finger
            set tiled [lindex [dict get $::uctile_driver_devices [stage_cell tiled $drive $stage]] 3]
            append row " $W | $finger / $tiled |"
        }
        lappend rows $row
    }
    join $rows \n
}

proc uctile::driver_styles::report {figures loads crossovers coefficients commit} {
    variable drives
    variable period_ns
    variable ck_transition_ns
    variable crossover_range
    variable crossover_step_um
    variable bit
    lassign $crossover_range low high
    set vdd [dict get [uctile::ngspice::corner typ_1p20V_25C] vdd]
    set d [uctile::template::get driver_d]

    set text "<!-- Generated by study/driver_styles.tcl; edit the script and run it again rather than editing this file. -->\n"
    append text "# Clock driver styles: finger against tiled\n\n"
    append text "A clock driver slice drives the spine phases of its macro through two last stages, CKP's (after the first inverter) and CKN's (from CK itself). Each NMOS and PMOS of a last stage is a unit-device cell, drawn in the finger style with as few units as the band allows or in the tiled style with more units of narrower fingers. Both styles have the same W and the same drain contact distance d = $d um, so they differ only in the drain perimeter, the wiring and the area. The energy per CK cycle with the bit slices as load is the figure that decides between them.\n\n"
    append text "[stage_table]\n\n"

    append text "## Figures\n\n"
    append text "The load on each phase is the pin capacitance of the bit slice ($bit) in the Liberty of the same corner, times the bits a drive serves:\n\n"
    append text "| drive | bits | CKP load, typ (fF) | CKN load, typ (fF) | CKP load, slow (fF) | CKN load, slow (fF) |\n|---|---|---|---|---|---|\n"
    foreach {drive bits} $drives {
        append text [format "| %s | %d | %.2f | %.2f | %.2f | %.2f |\n" $drive $bits \
            [dict get $loads $drive typ_1p20V_25C ckp] [dict get $loads $drive typ_1p20V_25C ckn] \
            [dict get $loads $drive slow_1p08V_125C ckp] [dict get $loads $drive slow_1p08V_125C ckn]]
    }
    foreach {drive bits} $drives {
        append text "\n### Drive $drive, $bits bits\n\n"
        append text "[drive_table [dict get $figures $drive]]\n"
    }

    append text "\n## How the figures are made\n\n"
    append text "The area is the SIZE of the driver's abstract in `build/lef` (or `lef` when the build has none). AD and PD are summed over every drain terminal on net D of the four last-stage cells in `build/extracted` (`uctile_ckdrv_STYLE_DRIVE_n`, `_p`, `_ckn_n` and `_ckn_p`), and the formulas' figures are `uctile::formulas::predict` with each cell's own arguments from `magic/cells.tcl`.\n\n"
    append text "The device drain capacitance comes from one ngspice run of this script at typ, not from the output of `benches/drain_cap.tcl`, so that it does not wait for that bench to cover the driver cells. The run holds the extracted devices of the last-stage cells alone, with every capacitor left out, each gate held off and each source and bulk at its rail, and ramps each drain from 0 to VDD in 10 ns. The charge over VDD is the capacitance. The formulas' figure is `uctile::formulas::drain_cap` with the formulas' AD and PD, and with coefficients per um of W, per um2 of AD and per um of STI edge from single kit devices of each finger width in the same run, as `benches/drain_cap.tcl` takes them.\n\n"
    append text "The wiring capacitance of a phase is the sum of every capacitor with an end on that net in the driver's extracted netlist, so it includes the coupling to CK, to the internal node and to the other phase. The CK pin capacitance and the internal energy (rise plus fall, at a CK transition of $ck_transition_ns ns and the Liberty's smallest load of 2 fF on each phase) are read from `build/lib/uctile_typ_1p20V_25C.lib` as this run found it, and so are the bit slice's pin capacitances, with those of `build/lib/uctile_slow_1p08V_125C.lib`. `tclsh char/char.tcl` (`make lib`) writes both files.\n\n"
    append text "The energy comes from one ngspice transient of each extracted driver at each corner, with the loads above as capacitors to ground and CK a square wave of $period_ns ns with $ck_transition_ns ns transitions (20 to 80 %). It is VDD times the charge drawn from VDD over the second cycle, less the leakage current measured at the end of its high and of its low half. The energy beyond the load is that less the loads' C V^2, which is what the driver itself costs.\n\n"

    append text "## Which style draws less energy\n\n"
    foreach {drive bits} $drives {
        append text "[verdict $drive [dict get $figures $drive] $vdd]\n\n"
    }
    append text "The formulas give the crossover contact distance, where the tiled and finger last stages have the same device drain capacitance for these W and unit counts, searched over d from $low to $high um in steps of $crossover_step_um um:"
    foreach {drive bits} $drives {
        set found [dict get $crossovers $drive]
        if {[dict get $found result] eq "found"} {
            append text [format " at %s, d = %.3f um;" $drive [dict get $found d_um]]
        } else {
            append text " at $drive, no crossover in that range;"
        }
    }
    set text [string trimright $text ";"]
    append text ". For the same W the formulas give both styles the same drain area, W (d + c/2), and the same gate edge, W, while each extra finger of the tiled style adds a contact strip end of 2d + c to the STI edge of the drain."
    foreach {drive bits} $drives {
        set found [dict get $crossovers $drive]
        set first [dict get $found low_ff]
        set last [dict get $found high_ff]
        append text [format " At %s the formulas put the tiled stages %.3f fF %s the finger ones at d = %s um and %.3f fF %s at %s um." \
            $drive [expr {abs($first)}] [expr {$first < 0 ? "below" : "above"}] $low \
            [expr {abs($last)}] [expr {$last < 0 ? "below" : "above"}] $high]
    }
    lassign [coefficient_range $coefficients perimeter_ff_per_um] least most
    lassign [coefficient_range $coefficients area_ff_per_um2] area_least area_most
    lassign [coefficient_range $coefficients width_ff_per_um] width_least width_most
    append text [format " The difference stays small because the kit's devices at typ charge only %.3f to %.3f fF per um of STI edge, against %.3f to %.3f fF per um2 of drain area and %.3f to %.3f fF per um of gate edge, of which both styles have the same amount.\n\n" \
        $least $most $area_least $area_most $width_least $width_most]
    append text "Made by `tclsh study/driver_styles.tcl` from the project root at commit $commit.\n"
    return $text
}

# Run the study and write its report
proc uctile::driver_styles::main {root} {
    variable drives
    variable styles
    variable stages
    variable corners
    variable bit
    variable period_ns
    variable ck_transition_ns
    variable settle_cycles
    variable crossover_range
    variable crossover_step_um
    variable crossover_resolution_um
    variable internal_net
    set folder [file join $root build study driver_styles]
    set reportPath [file join $root reports driver_styles.md]

    puts "driver_styles: reading the extracted drivers, their last stages, abstracts and Liberty"
    set inputs [inputs $root]
    set commit [uctile::report::commit_label $root reports/driver_styles.md]
    file delete -force $folder

    # Sum AD and PD of each driver's last stages
    set figures [dict create]
    foreach {drive bits} $drives {
        foreach style $styles {
            set cell [driver $style $drive]
            set entry [dict get $inputs drivers $cell]
            set sums [stage_sums [dict get $entry stages]]
            set specs [lmap stage $stages {dict get $entry stages $stage spec}]
            set predicted [predicted_sums $specs]
            dict set figures $drive $style [dict create \
                area_um2 [dict get $entry area_um2] \
                ad_um2 [dict get $sums ad_um2] pd_um [dict get $sums pd_um] \
                ad_predicted_um2 [dict get $predicted ad_um2] pd_predicted_um [dict get $predicted pd_um] \
                wire_ckp_ff [wiring_cap [dict get $entry capacitors] CKP] \
                wire_ckn_ff [wiring_cap [dict get $entry capacitors] CKN] \
                wire_internal_ff [wiring_cap [dict get $entry capacitors] $internal_net] \
                specs $specs]
        }
    }

    # Read the pin capacitances and the loads
    set loads [dict create]
    foreach corner $corners {
        set library [dict get $inputs libraries $corner library]
        set bitCell [uctile::specify::cell $library $bit]
        foreach {drive bits} $drives {
            dict set loads $drive $corner [phase_loads $library $bitCell $bits]
            if {$corner ne "typ_1p20V_25C"} {
                continue
            }
            foreach style $styles {
                set cell [uctile::specify::cell $library [driver $style $drive]]
                dict set figures $drive $style ck_ff [pin_cap $library $cell CK]
                dict set figures $drive $style internal_fj [internal_energy $library $cell $ck_transition_ns]
            }
        }
    }

    # Measure the device drain capacitance at typ
    set corner typ_1p20V_25C
    set vdd [dict get [uctile::ngspice::corner $corner] vdd]
    set cells [dict create]
    foreach {drive bits} $drives {
        foreach style $styles {
            dict for {stage entry} [dict get $inputs drivers [driver $style $drive] stages] {
                dict set cells [dict get $entry cell] $entry
            }
        }
    }
    set run [drain_deck [uctile::ngspice::header $corner] $vdd $cells]
    puts "driver_styles: simulating the device drain capacitance of [dict size $cells] last-stage cells at $corner"
    set output [uctile::ngspice::run [file join $folder drain] drain_cap [dict get $run deck]]
    set caps [drain_caps $output [dict get $run probes] $vdd]
    set coefficients [dict create]
    set index 0
    foreach key [dict get $run references] {
        set finger [lindex $key 1]
        dict set coefficients $key [uctile::drain_bench::coefficients [dict get $caps ref${index}_bare] \
            [dict get $caps ref${index}_area] [dict get $caps ref${index}_perimeter] $finger]
        incr index
    }
    foreach {drive bits} $drives {
        foreach style $styles {
            set sum 0.0
            foreach stage $stages {
                set sum [expr {$sum + [dict get $caps [stage_cell $style $drive $stage]]}]
            }
            set specs [dict get $figures $drive $style specs]
            dict set figures $drive $style drain_ff $sum
            dict set figures $drive $style drain_predicted_ff \
                [formula_cap $specs [uctile::template::get driver_d] $coefficients]
        }
    }

    # Find the crossover of each drive
    set crossovers [dict create]
    lassign $crossover_range low high
    foreach {drive bits} $drives {
        set command [list uctile::driver_styles::style_difference \
            [dict get $figures $drive finger specs] [dict get $figures $drive tiled specs] $coefficients]
        set found [crossover $command $low $high $crossover_step_um $crossover_resolution_um]
        dict set found low_ff [{*}$command $low]
        dict set found high_ff [{*}$command $high]
        dict set crossovers $drive $found
    }

    # Measure the energy per cycle of each driver at each corner
    foreach corner $corners {
        set vdd [dict get [uctile::ngspice::corner $corner] vdd]
        set header [uctile::ngspice::header $corner]
        set wave [clock_wave $vdd $period_ns $ck_transition_ns $settle_cycles]
        foreach {drive bits} $drives {
            foreach style $styles {
                set cell [driver $style $drive]
                set netlist [dict get $inputs drivers $cell netlist]
                set order [uctile::ngspice::ports [read_text $netlist] $cell {CK CKP CKN VDD VSS}]
                set load [dict get $loads $drive $corner]
                puts "driver_styles: simulating the energy of $cell at $corner"
                set output [uctile::ngspice::run [file join $folder energy $corner] $cell \
                    [energy_deck $header $netlist $cell $order $vdd $load $wave]]
                set energy [cycle_energy $output $vdd $period_ns]
                dict set figures $drive $style energy_$corner $energy
                dict set figures $drive $style own_$corner [own_energy $energy $load $vdd]
                puts [format "driver_styles: %s %s energy %.3f fJ per cycle" $cell $corner $energy]
            }
        }
    }

    set text [report $figures $loads $crossovers $coefficients $commit]
    write_text $reportPath $text
    puts $text
    puts "driver_styles: wrote reports/driver_styles.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uctile::driver_styles::main $root} message]} {
        puts stderr $message
        exit 1
    }
}
