# Ngspice runner

source [file join [file dirname [file dirname [file normalize [info script]]]] magic number.tcl]

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "ngspice: PDK_ROOT is not set"
}

namespace eval uctile::ngspice {
    namespace export run run_all measures header corner cdl_to_spice ports subcircuit pwl_ps settings

    variable kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    # The corners of the signoff configurations, and the two skewed ones
    # that the latch study adds at the slow supply and temperature:
    # process, vdd, temperature, the resistor, capacitor and bipolar model
    # sections, and the diode section, which the kit has for tt, ss and ff
    variable corners {
        typ_1p20V_25C   {process tt vdd 1.2  temp 25  extreme typ diode tt}
        slow_1p08V_125C {process ss vdd 1.08 temp 125 extreme wcs diode ss}
        fast_1p32V_m40C {process ff vdd 1.32 temp -40 extreme bcs diode ff}
        fs_1p08V_125C   {process fs vdd 1.08 temp 125 extreme typ diode tt}
        sf_1p08V_125C   {process sf vdd 1.08 temp 125 extreme typ diode tt}
    }

    # MOS devices that the kit's ngspice models define as subcircuits
    variable subcircuit_devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# Return a corner's settings by name
proc uctile::ngspice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "ngspice: unknown corner '$name', expected one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Model lines for one corner, as signoff writes them for its own runs.
# With mismatch the MOS devices take the kit's mismatch sections, which
# draw each device's offsets from the run's seed.
proc uctile::ngspice::header {name {mismatch 0}} {
    variable models
    set settings [corner $name]
    dict with settings {}
    if {$mismatch ni {0 1}} {
        error "ngspice: mismatch is 0 or 1, not '$mismatch'"
    }
    set section [expr {$mismatch ? "mos_${process}_mismatch" : "mos_$process"}]
    set lines [list "* corner $name" \
        ".lib [file join $models cornerMOSlv.lib] $section" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$extreme" \
        ".lib [file join $models cornerCAP.lib] cap_$extreme" \
        ".lib [file join $models cornerHBT.lib] hbt_$extreme" \
        ".lib [file join $models cornerDIO.lib] dio_$diode" \
        ".temp $temp" \
        ".param vdd=$vdd"]
    return [join $lines \n]
}

# Write a deck and the kit's start-up file into a run folder, run ngspice
# there in batch on one thread, and return what it printed. The kit's
# start-up file builds its model path from PDK, which the shell may set to
# another kit, so PDK is set for the run.
proc uctile::ngspice::run {folder name deck} {
    set path [Prepare $folder $name $deck]
    set here [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $name.spice < /dev/null 2>@1
    } output]
    cd $here
    Finish $folder $name $path $status $output
}

# Run many decks, each a list of folder, name and deck, with at most count
# ngspice processes at a time. Return the outputs by name; the first run
# that fails fails the whole call, after the others have ended.
proc uctile::ngspice::run_all {jobs count} {
    variable Pool
    set count [uctile::number ngspice "the number of parallel runs" $count count]

    # Each run starts by reading the start-up file of its folder, which
    # the next run into that folder rewrites, so a folder serves one job
    set names {}
    set folders {}
    foreach job $jobs {
        if {[llength $job] != 3} {
            error "ngspice: a job needs a folder, a name and a deck"
        }
        lassign $job folder name
        if {$name in $names} {
            error "ngspice: two jobs are named $name"
        }
        set folder [file normalize $folder]
        if {$folder in $folders} {
            error "ngspice: two jobs share the run folder $folder"
        }
        lappend names $name
        lappend folders $folder
    }
    set Pool [dict create waiting $jobs running 0 outputs {} failures {}]
    set limit $count
    while {[dict get $Pool running] || [llength [dict get $Pool waiting]]} {
        while {[dict get $Pool running] < $limit && [llength [dict get $Pool waiting]]} {
            set job [lindex [dict get $Pool waiting] 0]
            dict set Pool waiting [lrange [dict get $Pool waiting] 1 end]
            Start {*}$job
        }
        vwait uctile::ngspice::Pool
    }
    if {[llength [dict get $Pool failures]]} {
        error [join [dict get $Pool failures] \n]
    }
    return [dict get $Pool outputs]
}

proc uctile::ngspice::Start {folder name deck} {
    variable Pool
    set path [Prepare $folder $name $deck]
    set command {cd "$1" && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$2" < /dev/null 2>&1}
    set channel [open |[list sh -c $command sh $folder $name.spice] r]
    fconfigure $channel -blocking 0
    dict incr Pool running
    fileevent $channel readable [list uctile::ngspice::Collect $channel $folder $name $path {}]
}

proc uctile::ngspice::Collect {channel folder name path text} {
    variable Pool
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list uctile::ngspice::Collect $channel $folder $name $path $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    if {$status} {
        append text \n$message
    }
    if {[catch {Finish $folder $name $path $status $text} result]} {
        dict lappend Pool failures $result
    } else {
        dict set Pool outputs $name $result
    }
    dict incr Pool running -1
}

proc uctile::ngspice::Prepare {folder name deck} {
    variable kit_init
    if {[catch {open $kit_init r} channel]} {
        error "ngspice: cannot read the kit's start-up file: $channel"
    }
    set init [read $channel]
    close $channel
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $init
    puts $channel "set num_threads=1"
    close $channel

    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

# Keep what a run printed, and fail on a non-zero exit or on any error
# line, so that a failed measure is never read as a figure
proc uctile::ngspice::Finish {folder name path status output} {
    set channel [open [file join $folder $name.out] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "ngspice: $path failed:\n[Tail $output]"
    }
    foreach pattern {{^\s*Error.*$} {(?i)simulation\s+interrupted.*$} {doAnalyses: .*$} {(?i)timestep too small.*$}} {
        if {[regexp -line -- $pattern $output line]} {
            error "ngspice: $path reported '[string trim $line]':\n[Tail $output]"
        }
    }
    return $output
}

proc uctile::ngspice::Tail {text} {
    join [lrange [split $text \n] end-20 end] \n
}

# Read "name = number" lines that meas, print or echo wrote. A missing
# name, a name printed twice, or a value that is no finite number fails.
proc uctile::ngspice::measures {output names} {
    set printed [Printed $output]
    set values [dict create]
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "ngspice: no value for $name"
        }
        set found [dict get $printed $name]
        if {[llength $found] > 1} {
            error "ngspice: $name was printed [llength $found] times"
        }
        dict set values $name [uctile::number ngspice $name [lindex $found 0]]
    }
    return $values
}

# Every "name = word" line of an output, as a dict of each name's words in
# the order printed. The last output read is kept with its lines, so that
# the many reads of one output parse it once.
proc uctile::ngspice::Printed {output} {
    variable Printed
    if {![info exists Printed] || [dict get $Printed output] ne $output} {
        set lines [dict create]
        foreach {-> name value} [regexp -all -inline -line {^[ \t]*([^ \t=]+)[ \t]*=[ \t]*(\S+)} $output] {
            dict lappend lines $name $value
        }
        set Printed [dict create output $output lines $lines]
    }
    dict get $Printed lines
}

proc uctile::ngspice::Quote {text} {
    regsub -all {[][\\.*+?(){}|^$]} $text {\\&}
}

# Turn a CDL schematic into a netlist ngspice can read. The kit's MOS
# devices are subcircuits in its ngspice models, so each M card of one
# becomes an X card of the same name with an X put in front. An M card of
# any other model fails, because nothing here can check that it exists.
proc uctile::ngspice::cdl_to_spice {text} {
    variable subcircuit_devices
    set lines {}
    foreach line [split $text \n] {
        if {[string match -nocase m* $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 6} {
                error "ngspice: a MOS card needs a name, four nets and a model: '$line'"
            }
            set model [lindex $words 5]
            if {[string tolower $model] ni $subcircuit_devices} {
                error "ngspice: '$model' is not one of the kit's MOS devices ([join $subcircuit_devices {, }])"
            }
            set line X$line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Read the port order of a cell's subcircuit. Every expected port must be
# there once, and no other, so that an instance can follow the order.
proc uctile::ngspice::ports {text cell expected} {
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\[ \t\]*\\.subckt\[ \t\]+[Quote $cell](\[ \t\].*)?\$" $text -> rest]} {
        error "ngspice: the netlist holds no subcircuit $cell"
    }
    set order {}
    foreach word [regexp -all -inline {\S+} $rest] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend order [string toupper $word]
    }
    if {[lsort $order] ne [lsort $expected]} {
        error "ngspice: $cell has ports '[join $order { }]', expected [join $expected { }] in any order"
    }
    return $order
}

# The lines of a cell's subcircuit, from its .subckt card to its .ends
proc uctile::ngspice::subcircuit {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [regexp -nocase "^\[ \t\]*\\.subckt\[ \t\]+[Quote $cell](\[ \t\]|\$)" $line]
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^[ \t]*\.ends\M} $line]} {
                return [join $lines \n]
            }
        }
    }
    if {$inside} {
        error "ngspice: the subcircuit $cell has no .ends"
    }
    error "ngspice: the netlist holds no subcircuit $cell"
}

# Read the settings that signoff gives a bench, and check every one before
# the bench writes anything. Paths are normalised, because the decks run in
# their own folders, and the headers and netlists must exist. Signoff makes
# the run folder before it starts a bench, so a missing one is refused
# rather than made.
proc uctile::ngspice::settings {caller} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$caller: $name is not set"
        }
    }
    set settings [dict create \
        vdd [uctile::number $caller SIGNOFF_VDD $::env(SIGNOFF_VDD) positive] \
        corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]]

    # Check the paths
    foreach {name key} {SIGNOFF_HEADER header SIGNOFF_NETLIST netlist SIGNOFF_DIR folder} {
        if {$::env($name) eq ""} {
            error "$caller: $name is empty"
        }
        set path [file normalize $::env($name)]
        if {$key eq "folder"} {
            if {![file isdirectory $path] || ![file writable $path]} {
                error "$caller: $name names no writable folder: $path"
            }
        } elseif {![file isfile $path] || ![file readable $path]} {
            error "$caller: $name names no readable file: $path"
        }
        dict set settings $key $path
    }
    return $settings
}

# A piecewise-linear source from pairs of a time in ps and a level
proc uctile::ngspice::pwl_ps {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format "%.3fp %g" $time $value]
    }
    return "pwl([join $words { }])"
}
