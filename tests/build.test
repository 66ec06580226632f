# Build and view script refusal tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] uctile_build_[pid]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Copy the scripts to a scratch root with a build folder of sentinels, so
# that no refusal runs against the project's own build
proc scratch_root {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root magic] [file join $copy magic]
    file copy [file join $::root cells] [file join $copy cells]
    foreach folder {mag gds size lef} {
        file mkdir [file join $copy build $folder]
        set channel [open [file join $copy build $folder sentinel] w]
        puts $channel "sentinel of build/$folder"
        close $channel
    }
    return $copy
}

# Copy built cells of the project into a scratch root
proc copy_built {copy pattern} {
    set found [glob -nocomplain -directory [file join $::root build mag] $pattern]
    if {![llength $found]} {
        error "no build/mag/$pattern in the project, so run make first"
    }
    foreach path $found {
        file copy -force $path [file join $copy build mag]
    }
}

# List every file under build with its size, time and text
proc snapshot {copy} {
    set listing {}
    set folders [list [file join $copy build]]
    while {[llength $folders]} {
        set folder [lindex $folders 0]
        set folders [lrange $folders 1 end]
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $path]} {
                lappend folders $path
                lappend listing [list $path folder [file mtime $path]]
            } else {
                set channel [open $path r]
                set text [read $channel]
                close $channel
                lappend listing [list $path [file size $path] [file mtime $path] $text]
            }
        }
    }
    return $listing
}

# Run a script in Magic with one environment value and return its exit
# status, its lines with the given prefix and whether build is untouched
proc run_script {copy script variable value prefix} {
    set before [snapshot $copy]
    set saved [expr {[info exists ::env($variable)] ? [list $::env($variable)] : {}}]
    set ::env($variable) $value
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $::rcfile [file join $copy magic $script] < /dev/null 2>@1} output options]} {
        set status 1
        lassign [dict get $options -errorcode] kind - code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        }
    }
    if {[llength $saved]} {
        set ::env($variable) [lindex $saved 0]
    } else {
        unset ::env($variable)
    }
    set lines [lsearch -all -inline -glob [split $output \n] "$prefix*"]
    set untouched [expr {[snapshot $copy] eq $before}]
    return [list $status $lines $untouched]
}

file delete -force $scratch
file mkdir $scratch

# Refuse a bad UCTILE_CELLS before build/mag is deleted
puts "build.test: refusing bad UCTILE_CELLS in a scratch copy"
set copy [scratch_root build]
foreach {name value message} {
    unknown_cell      nocell
        {build: no procedure draws nocell, named in UCTILE_CELLS}
    unknown_among     {uctile_ndev_finger nocell uctile_ckdrv_finger_x3}
        {build: no procedure draws nocell, uctile_ckdrv_finger_x3, named in UCTILE_CELLS}
    unbalanced        {"uctile_dff}
        {build: UCTILE_CELLS is not a list of cell names: '"uctile_dff'}
    blank             {  }
        {build: UCTILE_CELLS names no cell, so unset it to build every cell}
    array_before_dff  {uctile_dff_array uctile_dff}
        {build: uctile_dff_array places uctile_dff, which UCTILE_CELLS must name before it}
    halo_without_dff  uctile_halo_test
        {build: uctile_halo_test places uctile_dff, which UCTILE_CELLS must name before it}
} {
    test build-1.$name "refuse UCTILE_CELLS [list $value] with build untouched" -body {
        run_script $copy build.tcl UCTILE_CELLS $value build:
    } -result [list 1 [list $message] 1]
}

# Build one named cell, which replaces build/mag
puts "build.test: building one named cell in a scratch copy"
test build-2.one_cell {build uctile_ndev_finger alone} -body {
    lassign [run_script $copy build.tcl UCTILE_CELLS uctile_ndev_finger build:] status lines untouched
    list $status [lindex $lines end] [file isfile [file join $copy build mag uctile_ndev_finger.mag]] \
        [file exists [file join $copy build mag sentinel]] [file exists [file join $copy build gds sentinel]]
} -result {0 {build: done} 1 0 1}

# Refuse a bad UCTILE_VIEW_CELLS before build/lef is deleted
puts "build.test: refusing bad UCTILE_VIEW_CELLS in a scratch copy"
set copy [scratch_root views]
copy_built $copy uctile_dff*.mag
copy_built $copy uctile_ndev_finger*.mag
foreach {name value message} {
    unknown_cell      nocell
        {views: no procedure draws nocell, named in UCTILE_VIEW_CELLS}
    unknown_among     {uctile_dff nocell}
        {views: no procedure draws nocell, named in UCTILE_VIEW_CELLS}
    unbalanced        {"uctile_dff}
        {views: UCTILE_VIEW_CELLS is not a list of cell names: '"uctile_dff'}
    blank             {  }
        {views: UCTILE_VIEW_CELLS names no cell}
    not_built         {uctile_dff uctile_ndev_tiled}
        {views: uctile_ndev_tiled refused: build/mag/uctile_ndev_tiled.mag does not exist, so run make first}
    no_boundary       uctile_ndev_finger
        {views: uctile_ndev_finger refused: uctile_ndev_finger has no FIXED_BBOX in build/mag/uctile_ndev_finger.mag, so its drawing must call uctile::set_boundary}
} {
    test build-3.$name "refuse UCTILE_VIEW_CELLS [list $value] with build untouched" -body {
        run_script $copy views.tcl UCTILE_VIEW_CELLS $value views:
    } -result [list 1 [list $message] 1]
}

test build-3.no_pininfo {refuse a cell whose schematic has no PININFO, with build untouched} -body {
    set channel [open [file join $copy cells uctile_dff.cdl] w]
    puts $channel ".SUBCKT uctile_dff D CK Q VDD VSS\n.ENDS"
    close $channel
    run_script $copy views.tcl UCTILE_VIEW_CELLS uctile_dff views:
} -result [list 1 {{views: uctile_dff refused: cells/uctile_dff.cdl has no *.PININFO line under .SUBCKT uctile_dff}} 1]

# Write one view, which replaces build/lef
puts "build.test: writing one view in a scratch copy"
test build-4.one_view {write the view of uctile_dff} -body {
    file copy -force [file join $root cells uctile_dff.cdl] [file join $copy cells]
    lassign [run_script $copy views.tcl UCTILE_VIEW_CELLS uctile_dff views:] status lines untouched
    list $status [lindex $lines end] [file isfile [file join $copy build lef uctile_dff.lef]] \
        [file exists [file join $copy build lef sentinel]] [file exists [file join $copy build mag sentinel]]
} -result {0 {views: done} 1 0 1}

file delete -force $scratch
cleanupTests
