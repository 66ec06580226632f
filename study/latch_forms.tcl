# Latch form study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic number.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root char decks.tcl]
source [file join $root study report.tcl]

namespace eval uctile::latch_study {
    namespace export forms function_plan function_deck function_failures energy_deck \
        cycle_energy constraint_figure passes choose

    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C fs_1p08V_125C sf_1p08V_125C}
    variable edges_ps {20 150}
    variable load_ff 5
    variable samples 30
    variable first_seed 1
    variable workers 5

    # Function timing (ns): clock period, first capture, data set-up time
    # before each capture, and the two clock stops
    variable period_ns 4.0
    variable first_capture_ns 2.0
    variable data_lead_ns 1.0
    variable stop_ns 1000.0

    # Captured values, so that every data transition is taken once
    variable pattern {1 0 0 1 1 0 1}

    # Energy runs: cycles measured after two to settle
    variable energy_cycles 4

    # Push-out search brackets (ns), failing end then passing end
    variable brackets {
        typ_1p20V_25C   {setup {0 0.64} hold {-0.48 0.16}}
        slow_1p08V_125C {setup {0 1.28} hold {-0.72 0.24}}
        fast_1p32V_m40C {setup {0 0.48} hold {-0.36 0.12}}
        fs_1p08V_125C   {setup {0 1.28} hold {-0.72 0.24}}
        sf_1p08V_125C   {setup {0 1.28} hold {-0.72 0.24}}
    }
}

# The forms, each with its netlist and whether it can go into the library
proc uctile::latch_study::forms {root} {
    list \
        [dict create name two-phase cell uctile_dff_two_phase single 0 ports {D CKP CKN Q VDD VSS} \
            netlist [file join $root study uctile_dff_two_phase.cdl]] \
        [dict create name compressed-shared cell uctile_dff_shared single 1 ports {D CK Q VDD VSS} \
            netlist [file join $root study uctile_dff_shared.cdl]] \
        [dict create name compressed-split cell uctile_dff single 1 ports {D CK Q VDD VSS} \
            netlist [file join $root cells uctile_dff.cdl]] \
        [dict create name conditioned-clock cell uctile_dff_conditioned single 1 ports {D CK Q VDD VSS} \
            netlist [file join $root study uctile_dff_conditioned.cdl]]
}

# Clock edges, data edges and checks of the function run (ns). Seven
# captures take every data transition, and after each of the first six
# D takes the other value halfway through the high phase, where the
# master must be shut. Then the clock stops high for 1 us and low for
# 1 us while D moves three times in each stop. Q is checked before each
# falling and each rising edge, and four times in each stop.
proc uctile::latch_study::function_plan {} {
    variable period_ns
    variable first_capture_ns
    variable data_lead_ns
    variable stop_ns
    variable pattern
    set half [expr {$period_ns / 2}]
    set clock {}
    set data {}
    set checks {}
    set level 0
    set captured {}
    set time $first_capture_ns
    foreach value $pattern index [lsearch -all $pattern *] {
        if {$value != $level} {
            lappend data [expr {$time - $data_lead_ns}] $value
            set level $value
        }
        if {$index < [llength $pattern] - 1} {
            set level [expr {1 - $level}]
            lappend data [expr {$time + $half / 2}] $level
        }
        lappend clock $time 1 [expr {$time + $half}] 0
        lappend checks [expr {$time + $half - 0.1}] $value [expr {$time + $period_ns - 0.1}] $value
        set captured $value
        set time [expr {$time + $period_ns}]
    }

    # Clock stopped high: remove the last fall and hold the last capture
    set clock [lrange $clock 0 end-2]
    set checks [lrange $checks 0 end-4]
    set high_start [expr {$time - $period_ns}]
    Stop $high_start $captured level checks data
    set fall [expr {$high_start + $stop_ns}]
    lappend clock $fall 0

    # One capture, then the clock stopped low
    set capture [expr {$fall + $half}]
    lappend checks [expr {$capture - 0.1}] $captured
    set captured $level
    lappend clock $capture 1 [expr {$capture + $half}] 0
    lappend checks [expr {$capture + $half - 0.1}] $captured
    set low_start [expr {$capture + $half}]
    Stop $low_start $captured level checks data

    # A last capture after the low stop
    set last [expr {$low_start + $stop_ns}]
    lappend clock $last 1
    lappend checks [expr {$last + $half - 0.1}] $level
    dict create clock $clock data $data checks $checks stop [expr {$last + $half}]
}

# Checks and data moves of a clock stop from its start (ns): Q is
# checked four times, and D takes the other value three times
proc uctile::latch_study::Stop {start captured levelName checksName dataName} {
    upvar 1 $levelName level $checksName checks $dataName data
    foreach offset {100 400 700 999} {
        lappend checks [expr {$start + $offset}] $captured
    }
    foreach offset {200 500 800} {
        set level [expr {1 - $level}]
        lappend data [expr {$start + $offset}] $level
    }
}

# Times and levels of the plan as edges of uctile::char::pwl
proc uctile::latch_study::Edges {pairs vdd} {
    set edges {}
    foreach {time level} $pairs {
        lappend edges [uctile::char::Ns $time] [expr {$level * $vdd}]
    }
    return $edges
}

# Top lines of a study deck: models, the netlist, supplies, clocks, D
# and the cell with its load on Q
proc uctile::latch_study::Top {setup title clock data ramp seed} {
    variable load_ff
    dict with setup {}
    set lines [list "* $title"]
    if {$seed ne {}} {
        lappend lines ".options seed=$seed"
    }
    lappend lines ".include $header" ".include $netlist" "Vvdd vdd 0 $vdd" "Vvss vss 0 0" \
        {*}[uctile::char::Clocks $setup [Edges $clock $vdd] [uctile::char::Ns $ramp]] \
        "Vd d 0 [uctile::char::pwl 0 [Edges $data $vdd] [uctile::char::Ns [expr {0.02 / 0.6}]]]" \
        "Xdut [join [lmap port $order {string tolower $port}] { }] $cell" \
        "Cload q 0 ${load_ff}f"
    return $lines
}

# Function run at one clock edge (20 to 80 %, ps), with mismatch when
# the header has it and a seed is given
proc uctile::latch_study::function_deck {setup edge_ps {seed {}}} {
    set plan [function_plan]
    set ramp [expr {$edge_ps / 600.0}]
    set lines [Top $setup "function of [dict get $setup cell], $edge_ps ps clock edges" \
        [dict get $plan clock] [dict get $plan data] $ramp $seed]
    lappend lines ".control" "tran 2p [uctile::char::Ns [dict get $plan stop]] 0 0.5n"
    set index 0
    foreach {time expected} [dict get $plan checks] {
        lappend lines "meas tran check_$index find v(q) at=[uctile::char::Ns $time]"
        incr index
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Checks of a function run at which Q is not within 10 % of the rail that
# the plan expects. A run that stopped because ngspice could not find a
# step counts as failing every check.
proc uctile::latch_study::function_failures {output vdd} {
    if {[regexp -line {(?i)^.*timestep too small.*$} $output]} {
        return [expr {[llength [dict get [function_plan] checks]] / 2}]
    }
    set checks [dict get [function_plan] checks]
    set names {}
    for {set index 0} {$index < [llength $checks] / 2} {incr index} {
        lappend names check_$index
    }
    set values [uctile::ngspice::measures $output $names]
    set wrong 0
    foreach name $names {time expected} $checks {
        set value [dict get $values $name]
        if {$expected ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
            incr wrong
        }
    }
    return $wrong
}

# Energy run: D held low, held high or toggling once a cycle. The supply
# charge is integrated over the measured cycles, and each clock source's
# charge over the high phase of each of its rising edges there. With D
# toggling, the first two measured captures are timed from the leading
# clock to Q.
proc uctile::latch_study::energy_deck {setup edge_ps mode} {
    variable period_ns
    variable first_capture_ns
    variable data_lead_ns
    variable energy_cycles
    if {$mode ni {held0 held1 toggling}} {
        error "latch study: an energy run is held0, held1 or toggling, not '$mode'"
    }
    set vdd [dict get $setup vdd]
    set half [expr {$period_ns / 2}]
    set cycles [expr {$energy_cycles + 3}]
    set clock {}
    set data {}
    set level [expr {$mode eq "held1" ? 1 : 0}]
    if {$level} {
        lappend data 0.1 1
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {$first_capture_ns + $cycle * $period_ns}]
        lappend clock $time 1 [expr {$time + $half}] 0
        if {$mode eq "toggling"} {
            set level [expr {1 - $level}]
            lappend data [expr {$time - $data_lead_ns}] $level
        }
    }
    set ramp [expr {$edge_ps / 600.0}]
    set lines [Top $setup "energy of [dict get $setup cell], D $mode, $edge_ps ps clock edges" \
        $clock $data $ramp {}]
    set stop [expr {$first_capture_ns + $cycles * $period_ns}]
    # A step of a twentieth of the ramp keeps the integral of the clock
    # source's current pulse within a percent
    lappend lines ".control" "tran 1p [uctile::char::Ns $stop] 0 [uctile::char::Ns [expr {min(0.02, $ramp / 20)}]]"
    set start [expr {$first_capture_ns + 2 * $period_ns - $ramp}]
    set end [expr {$start + $energy_cycles * $period_ns}]
    lappend lines "meas tran supply integ i(vvdd) from=[uctile::char::Ns $start] to=[uctile::char::Ns $end]"
    set nets [uctile::char::clock_nets [dict get $setup order]]
    for {set cycle 0} {$cycle < $energy_cycles} {incr cycle} {
        set rise [expr {$first_capture_ns + ($cycle + 2) * $period_ns}]
        foreach net $nets {
            set edge [expr {$net eq "ckn" ? $rise + $half : $rise}]
            set from [expr {$edge - $ramp}]
            lappend lines "meas tran ${net}_$cycle integ i(v$net) from=[uctile::char::Ns $from] to=[uctile::char::Ns [expr {$from + $half}]]"
        }
    }
    if {$mode eq "toggling"} {
        set lead [lindex $nets 0]
        set middle [expr {$vdd / 2.0}]
        foreach name {tcq_a tcq_b} cycle {2 3} {
            set from [expr {$first_capture_ns + $cycle * $period_ns - $half}]
            lappend lines "meas tran $name trig v($lead) val=$middle rise=1 td=[uctile::char::Ns $from]\
                targ v(q) val=$middle cross=1 td=[uctile::char::Ns $from]"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Energy per cycle (fJ) from an energy run: the supply's and every clock
# source's charge, each times VDD, over the measured cycles. The current
# of a source is negative while it delivers charge.
proc uctile::latch_study::cycle_energy {output nets vdd} {
    variable energy_cycles
    set names supply
    foreach net $nets {
        for {set cycle 0} {$cycle < $energy_cycles} {incr cycle} {
            lappend names ${net}_$cycle
        }
    }
    set values [uctile::ngspice::measures $output $names]
    set charge 0.0
    set pins [dict create]
    foreach net $nets {
        dict set pins $net 0.0
    }
    dict for {name value} $values {
        set charge [expr {$charge - $value}]
        if {$name ne "supply"} {
            set net [lindex [split $name _] 0]
            dict set pins $net [expr {[dict get $pins $net] - $value}]
        }
    }
    set capacitance [dict create]
    dict for {net total} $pins {
        dict set capacitance $net [expr {$total / $energy_cycles / $vdd * 1e15}]
    }
    dict create energy_fj [expr {$charge / $energy_cycles * $vdd * 1e15}] pin_ff $capacitance
}

# Setup or hold from a push-out search (ps), or the error line that
# stopped it
proc uctile::latch_study::constraint_figure {output name} {
    if {[regexp -line {^\s*Error.*$} $output line]} {
        return [dict create failed [string trim $line]]
    }
    set value [dict get [uctile::ngspice::measures $output $name] $name]
    dict create ps [expr {$value * 1e12}]
}

# A form passes when every function run and every mismatch sample works
proc uctile::latch_study::passes {rows form} {
    set seen 0
    foreach row $rows {
        if {[dict get $row form] ne $form} {
            continue
        }
        set seen 1
        if {[dict get $row function_failures] != 0 || [dict get $row samples_working] != [dict get $row samples]} {
            return 0
        }
    }
    if {!$seen} {
        error "latch study: no rows of form $form"
    }
    return 1
}

# The chosen form: of the passing single-phase forms, the one whose
# larger held-data energy at typ with 20 ps edges is least
proc uctile::latch_study::choose {rows forms} {
    set best {}
    set least {}
    foreach form $forms {
        if {![dict get $form single] || ![passes $rows [dict get $form name]]} {
            continue
        }
        set energy {}
        foreach row $rows {
            if {[dict get $row form] eq [dict get $form name] && [dict get $row corner] eq "typ_1p20V_25C" \
                && [dict get $row edge_ps] == 20} {
                set energy [expr {max([dict get $row held0_fj], [dict get $row held1_fj])}]
            }
        }
        if {$energy eq {}} {
            error "latch study: form [dict get $form name] has no row at typ with 20 ps edges"
        }
        if {$least eq {} || $energy < $least} {
            set least $energy
            set best [dict get $form name]
        }
    }
    return $best
}

proc uctile::latch_study::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Read a run's output from its folder after a batch in which some
# searches may stop with an error line
proc uctile::latch_study::Output {folder name} {
    set path [file join $folder $name.out]
    if {[catch {open $path r} channel]} {
        error "latch study: $name left no output: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Jobs of one form at one corner and edge
proc uctile::latch_study::jobs {setup corner edge_ps folder tag} {
    variable brackets
    variable samples
    variable first_seed
    set jobs [list [list [file join $folder function] $tag.function [function_deck $setup $edge_ps]]]
    foreach mode {held0 held1 toggling} {
        lappend jobs [list [file join $folder $mode] $tag.$mode [energy_deck $setup $edge_ps $mode]]
    }
    set ck [format %g [expr {$edge_ps / 1000.0}]]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            lappend jobs [list [file join $folder ${kind}_$edge] $tag.${kind}_$edge \
                [uctile::char::constraint_deck $setup $kind $edge 0.02 $ck \
                    [dict get $brackets $corner $kind]]]
        }
    }
    set mismatch [dict replace $setup header [dict get $setup mismatch_header]]
    for {set sample 0} {$sample < $samples} {incr sample} {
        set seed [expr {$first_seed + $sample}]
        lappend jobs [list [file join $folder sample_$seed] $tag.sample_$seed [function_deck $mismatch $edge_ps $seed]]
    }
    return $jobs
}

# Figures of one form at one corner and edge from its outputs
proc uctile::latch_study::figures {setup folder tag} {
    variable samples
    variable first_seed
    set vdd [dict get $setup vdd]
    set nets [uctile::char::clock_nets [dict get $setup order]]
    set row [dict create function_failures [function_failures [Output [file join $folder function] $tag.function] $vdd]]
    foreach mode {held0 held1 toggling} {
        set output [Output [file join $folder $mode] $tag.$mode]
        set energy [cycle_energy $output $nets $vdd]
        dict set row ${mode}_fj [dict get $energy energy_fj]
        if {$mode eq "held1"} {
            dict set row pin_ff [dict get $energy pin_ff]
        }
        if {$mode eq "toggling"} {
            foreach name {tcq_a tcq_b} key {tcq_rise_ps tcq_fall_ps} {
                if {[regexp -line "^\\s*Error: measure\\s+$name\\s" $output]} {
                    dict set row $key none
                } else {
                    dict set row $key [expr {[dict get [uctile::ngspice::measures $output $name] $name] * 1e12}]
                }
            }
        }
    }
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set output [Output [file join $folder ${kind}_$edge] $tag.${kind}_$edge]
            dict set row ${kind}_$edge [constraint_figure $output ${kind}_${edge}_0_0]
        }
    }
    set working 0
    for {set sample 0} {$sample < $samples} {incr sample} {
        set seed [expr {$first_seed + $sample}]
        set output [Output [file join $folder sample_$seed] $tag.sample_$seed]
        if {[function_failures $output $vdd] == 0} {
            incr working
        }
    }
    dict set row samples $samples
    dict set row samples_working $working
    return $row
}

# A constraint figure as the report prints it
proc uctile::latch_study::Constraint {figure} {
    if {[dict exists $figure failed]} {
        return "none"
    }
    format %.0f [dict get $figure ps]
}

proc uctile::latch_study::Ps {value} {
    expr {$value eq "none" ? "none" : [format %.0f $value]}
}

proc uctile::latch_study::report {rows forms chosen command commit} {
    variable load_ff
    variable samples
    variable stop_ns
    set lines [list "# Latch form of the bit slice" ""]
    lappend lines "Four flip-flop forms are simulated here as schematics with the kit's models and no\
        parasitics, so the figures rank the forms and do not sign off a layout. The two-phase form is\
        the C2MOS slice that the library had before (`study/uctile_dff_two_phase.cdl`), clocked by\
        ideal complementary phases. The two compressed forms follow the method of Kawai et al., \"A\
        Fully Static Topologically-Compressed 21-Transistor Flip-Flop With 75% Power Saving\" (IEEE\
        Journal of Solid-State Circuits, 2014): logically equivalent transistors of a single-phase\
        master and slave are merged. They are derived here and are not transcribed from the paper's\
        schematic. Their master drives a gated clock G = !(CK & MB), which moves with CK while the\
        master holds a 0. The shared form (`study/uctile_dff_shared.cdl`) merges the clock NMOS of\
        the master and the slave into one device, which ties the slave node to the master node\
        through two NMOS whenever the master holds a 1. The split form (`cells/uctile_dff.cdl`)\
        keeps them apart. The conditioned-clock form (`study/uctile_dff_conditioned.cdl`) gates its\
        clock with the data, G = !(CK & MB & (D | Q)), so that no node moves with CK while D equals\
        Q. Its G falls only after D rises, so a D that rises while CK is high races G to the\
        master." ""
    lappend lines "Made by `$command` from the project root at commit $commit." ""
    lappend lines "| form | devices | clocked devices |" "|---|---|---|"
    foreach form $forms {
        lappend lines "| [dict get $form name] | [dict get $form devices] | [dict get $form clocked] |"
    }
    lappend lines "" "## Function and mismatch" ""
    lappend lines "The function run captures every data transition, with D taking the other value\
        halfway through each high phase, then stops the clock high for [format %.0f $stop_ns] ns and\
        low for [format %.0f $stop_ns] ns while D moves three times in each stop. Q is checked [expr {[llength [dict get [function_plan] checks]] / 2}] times and must lie within 10 % of its rail each time. The same run is\
        repeated with the kit's mismatch models for $samples fixed seeds (1 to $samples) at every\
        corner. A form passes only if every run and every sample works. Edges are 20 to 80 % times\
        of CK, and D has 20 ps edges." ""
    lappend lines "| form | corner | function, 20 ps | function, 150 ps | samples working, 20 ps | samples working, 150 ps |" \
        "|---|---|---|---|---|---|"
    foreach pair [Pairs $rows] {
        lassign $pair fast slow
        lappend lines [format "| %s | %s | %s | %s | %d of %d | %d of %d |" \
            [dict get $fast form] [dict get $fast corner] \
            [Verdict [dict get $fast function_failures]] [Verdict [dict get $slow function_failures]] \
            [dict get $fast samples_working] [dict get $fast samples] \
            [dict get $slow samples_working] [dict get $slow samples]]
    }
    lappend lines "" "## Clock load, energy and timing" ""
    lappend lines "The clock pin capacitance is the charge that each clock source gives over its\
        rising edge with D held high, divided by VDD. The single-phase forms move no node with CK\
        while they hold a 1, so for them this is the charge of the clocked devices alone. The energy per cycle is VDD times the charge from the supply and\
        from every clock source, over four cycles after two to settle, with D held low, held high,\
        or toggling once a cycle. CK to Q runs from the leading clock's 50 % point to Q's, with\
        $load_ff fF on Q. Setup and hold are 10 % push-out points found as the characteriser finds\
        them, with 20 ps D edges and 4 fF on Q; 'none' means that the search stopped because Q\
        never took the value." ""
    lappend lines "| form | corner | CK edge (ps) | clock pins (fF) | held 0 (fJ) | held 1 (fJ) | toggling (fJ) | CK to Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set pins [join [lmap {net value} [dict get $row pin_ff] {format "%s %.2f" [string toupper $net] $value}] ", "]
        lappend lines [format "| %s | %s | %d | %s | %.2f | %.2f | %.2f | %s / %s | %s / %s | %s / %s |" \
            [dict get $row form] [dict get $row corner] [dict get $row edge_ps] $pins \
            [dict get $row held0_fj] [dict get $row held1_fj] [dict get $row toggling_fj] \
            [Ps [dict get $row tcq_rise_ps]] [Ps [dict get $row tcq_fall_ps]] \
            [Constraint [dict get $row setup_rise]] [Constraint [dict get $row setup_fall]] \
            [Constraint [dict get $row hold_rise]] [Constraint [dict get $row hold_fall]]]
    }
    lappend lines "" "## Choice" ""
    set failing [lmap form $forms {expr {[passes $rows [dict get $form name]] ? [continue] : [dict get $form name]}}]
    if {[llength $failing]} {
        lappend lines "Forms that fail a run or a sample: [join $failing {, }]."
    } else {
        lappend lines "Every form passes every run and every sample."
    }
    if {$chosen eq {}} {
        lappend lines "No single-phase form passes, so none is chosen."
    } else {
        lappend lines "Of the single-phase forms that pass, the $chosen form draws the least energy with\
            data held at typ (the larger of its held-low and held-high figures, 20 ps edges), so it is\
            the form of the bit slice."
    }
    return [join $lines \n]\n
}

proc uctile::latch_study::Verdict {failures} {
    expr {$failures == 0 ? "works" : "fails ($failures checks)"}
}

# Rows of one form and corner at 20 ps and at 150 ps, in order
proc uctile::latch_study::Pairs {rows} {
    set pairs {}
    foreach row $rows {
        if {[dict get $row edge_ps] != 20} {
            continue
        }
        foreach other $rows {
            if {[dict get $other form] eq [dict get $row form] && [dict get $other corner] eq [dict get $row corner] \
                && [dict get $other edge_ps] == 150} {
                lappend pairs [list $row $other]
            }
        }
    }
    return $pairs
}

# Device and clocked-device counts of a netlist
proc uctile::latch_study::Count {text} {
    set devices 0
    set clocked 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_} $line -> gate]} {
            incr devices
            if {[string toupper $gate] in {CK CKP CKN}} {
                incr clocked
            }
        }
    }
    list $devices $clocked
}

# Netlists, headers and the runs of every form, corner and edge
proc uctile::latch_study::plan {root folder} {
    variable corners
    variable edges_ps

    # Netlists and headers
    set forms {}
    foreach form [forms $root] {
        set channel [open [dict get $form netlist] r]
        set text [uctile::ngspice::cdl_to_spice [read $channel]]
        close $channel
        set path [write_text [file join $folder netlists [dict get $form cell].spice] $text]
        set order [uctile::ngspice::ports $text [dict get $form cell] [dict get $form ports]]
        lassign [Count $text] devices clocked
        lappend forms [dict merge $form [dict create spice $path order $order devices $devices clocked $clocked]]
    }
    set setups [dict create]
    set jobs {}
    foreach corner $corners {
        set header [write_text [file join $folder headers $corner.spice] [uctile::ngspice::header $corner]]
        set mismatch [write_text [file join $folder headers ${corner}_mismatch.spice] [uctile::ngspice::header $corner 1]]
        set vdd [dict get [uctile::ngspice::corner $corner] vdd]
        foreach form $forms {
            foreach edge $edges_ps {
                set setup [dict create header $header mismatch_header $mismatch netlist [dict get $form spice] \
                    cell [dict get $form cell] order [dict get $form order] vdd $vdd]
                set place [file join $folder [dict get $form cell] $corner ${edge}ps]
                set tag [dict get $form cell].$corner.${edge}ps
                dict set setups [list [dict get $form name] $corner $edge] [list $setup $place $tag]
                lappend jobs {*}[jobs $setup $corner $edge $place $tag]
            }
        }
    }
    dict create forms $forms setups $setups jobs $jobs
}

# Rows of figures from the outputs of every run
proc uctile::latch_study::rows {forms setups} {
    variable corners
    variable edges_ps
    set rows {}
    foreach corner $corners {
        foreach form $forms {
            foreach edge $edges_ps {
                lassign [dict get $setups [list [dict get $form name] $corner $edge]] setup place tag
                set row [figures $setup $place $tag]
                lappend rows [dict merge [dict create form [dict get $form name] corner $corner edge_ps $edge] $row]
            }
        }
    }
    return $rows
}

proc uctile::latch_study::main {root} {
    variable workers
    set folder [file join $root build study latch_forms]
    file delete -force $folder
    set plan [plan $root $folder]
    set forms [dict get $plan forms]
    set jobs [dict get $plan jobs]

    # Run every deck. A form that never captures stops its searches and
    # its delay measures with error lines, and a fighting form can stop
    # ngspice, so each reader below takes what it can from a run's output
    # and fails on anything else.
    puts "latch study: [llength $jobs] runs on $workers workers"
    if {[catch {uctile::ngspice::run_all $jobs $workers} message]} {
        set count [regexp -all -line {^ngspice: } $message]
        puts "latch study: $count runs ended with an error, read below"
    }

    # Read the figures
    set rows [rows $forms [dict get $plan setups]]
    set chosen [choose $rows $forms]
    set product [lindex [lmap form $forms {expr {[dict get $form cell] eq "uctile_dff" ? [dict get $form name] : [continue]}}] 0]
    if {$chosen ne $product} {
        puts "latch study: the study chooses '$chosen', but cells/uctile_dff.cdl is the $product form"
    }
    set path [file join $root reports latch_forms.md]
    set text [report $rows $forms $chosen "tclsh study/latch_forms.tcl" \
        [uctile::report::commit_label $root $path]]
    uctile::report::write $path $text
    puts $text
    puts "latch study: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {uctile::latch_study::main $root} message]} {
        puts stderr $message
        exit 1
    }
}
