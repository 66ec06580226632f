# Skew bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches skew.tcl]

set scratch [makeDirectory skew_scratch]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Output of a run with the given crossing times (ps) of one CK edge,
# listed as phase, place and level, then time
proc output {edge times} {
    set lines {}
    foreach {key time} $times {
        lassign $key phase place level
        lappend lines [format "%-20s=  %.6e" ${edge}_${place}_${phase}_$level [expr {$time * 1e-12}]]
    }
    join $lines \n
}

proc rounded {result} {
    dict map {key value} $result {format %.2f $value}
}

# Crossings of a rising CK edge: CKP rises and CKN falls
set rising {
    {ckp near 50} 4010  {ckp far 20} 4000  {ckp far 50} 4012  {ckp far 80} 4030
    {ckn near 50} 4000  {ckn far 20} 4020  {ckn far 50} 4005  {ckn far 80} 3995
}

# Crossings of a falling CK edge: CKP falls and CKN rises
set falling {
    {ckp near 50} 5500  {ckp far 20} 5540  {ckp far 50} 5503  {ckp far 80} 5490
    {ckn near 50} 5530  {ckn far 20} 5510  {ckn far 50} 5534  {ckn far 80} 5560
}

puts "skew.test: the worst pick"
test skew-1.1 {the larger value is picked, the larger last} -body {
    uctile::skew::worst {a 10 b 30}
} -result {b 30}

test skew-1.2 {the larger value is picked, the larger first} -body {
    uctile::skew::worst {b 30 a 10}
} -result {b 30}

test skew-1.3 {a -50 and a +40 give 50, in either order} -body {
    list [uctile::skew::worst {a -50 b 40}] [uctile::skew::worst {b 40 a -50}]
} -result {{a 50} {a 50}}

test skew-1.4 {a +50 and a -40 give 50, in either order} -body {
    list [uctile::skew::worst {a 50 b -40}] [uctile::skew::worst {b -40 a 50}]
} -result {{a 50} {a 50}}

test skew-1.5 {of equal magnitudes the first is kept} -body {
    list [uctile::skew::worst {a -20.5 b 20.5}] [uctile::skew::worst {b 20.5 a -20.5}]
} -result {{a 20.5} {b 20.5}}

test skew-1.6 {an empty dict fails} -body {
    uctile::skew::worst {}
} -returnCodes error -result {skew: no values to pick the worst from}

test skew-1.7 {a garbled value fails} -body {
    uctile::skew::worst {a 10 b 3O}
} -returnCodes error -result {skew: b must be a finite decimal number, got "3O"}

test skew-1.8 {a value of nan fails} -body {
    uctile::skew::worst {a NaN b 10}
} -returnCodes error -result {skew: a must be a finite decimal number, got "NaN"}

test skew-1.9 {a value of Inf or one that overflows fails, in either order} -body {
    lmap values {{a 10 b -Inf} {b 1e400 a 10}} {
        list [catch {uctile::skew::worst $values} message] $message
    }
} -result {{1 {skew: b must be a finite decimal number, got "-Inf"}} {1 {skew: b must be a finite decimal number, got "1e400", which overflows to Inf}}}

puts "skew.test: reading a run's output"
test skew-2.1 {a rising CK edge gives CKN less CKP at both bits and the far edges} -body {
    rounded [uctile::skew::read_case [output rise $rising] {transition 10 edge rise}]
} -result {skew_near_ps -10.00 skew_far_ps -7.00 edge_ckp_ps 30.00 edge_ckn_ps 25.00}

test skew-2.2 {a falling CK edge reads CKP falling and CKN rising} -body {
    rounded [uctile::skew::read_case [output fall $falling] {transition 300 edge fall}]
} -result {skew_near_ps 30.00 skew_far_ps 31.00 edge_ckp_ps 50.00 edge_ckn_ps 50.00}

test skew-2.3 {a missing figure fails} -body {
    uctile::skew::read_case [output rise [lrange $rising 0 end-2]] {transition 10 edge rise}
} -returnCodes error -result {ngspice: no value for rise_far_ckn_80}

test skew-2.4 {a garbled figure fails} -body {
    set text [regsub -line {^(rise_far_ckp_20\s*=\s*)\S+} [output rise $rising] {\1 4.0x-09}]
    uctile::skew::read_case $text {transition 10 edge rise}
} -returnCodes error -result {ngspice: rise_far_ckp_20 must be a finite decimal number, got "4.0x-09"}

test skew-2.5 {the figures of the other CK edge do not stand in} -body {
    uctile::skew::read_case [output fall $falling] {transition 10 edge rise}
} -returnCodes error -result {ngspice: no value for rise_near_ckp_50}

test skew-2.6 {an edge of 1 ps is read, and one whose 20 and 80 % coincide fails} -body {
    set short [dict replace $rising {ckp far 80} 4001]
    set none [dict replace $rising {ckp far 80} 4000]
    list [format %.2f [dict get [uctile::skew::read_case [output rise $short] {transition 10 edge rise}] edge_ckp_ps]] \
        [catch {uctile::skew::read_case [output rise $none] {transition 10 edge rise}} message] $message
} -result {1.00 1 {skew: CKP at the farthest bit in ck_rise_10ps crosses 20 % at 4000.00 ps and 80 % at 4000.00 ps, which is no rise}}

test skew-2.7 {a falling phase that reads as rising fails} -body {
    uctile::skew::read_case [output rise [dict replace $rising {ckn far 80} 4030]] {transition 10 edge rise}
} -returnCodes error -match glob -result {skew: CKN at the farthest bit in ck_rise_10ps crosses 20 % at * which is no fall}

puts "skew.test: the deck"
set slice_order {Q VSS D CKN CKP VDD}
proc setup {cell {order {D CKP CKN Q VDD VSS}}} {
    dict create header h.spice netlist n.spice slice s.spice cell $cell \
        driver_order {VSS CK CKN CKP VDD} slice_order $order \
        bits [uctile::skew::bits $cell] vdd 1.2
}

test skew-3.1 {the bit count comes from the drive in the cell name} -body {
    lmap cell {uctile_ckdrv_finger_x1 uctile_ckdrv_tiled_x1 uctile_ckdrv_finger_x2 uctile_ckdrv_tiled_x2} {
        uctile::skew::bits $cell
    }
} -result {4 4 8 8}

test skew-3.2 {an unknown drive is refused} -body {
    uctile::skew::bits uctile_ckdrv_tiled_x4
} -returnCodes error -result {skew: no bit count for 'uctile_ckdrv_tiled_x4', whose name must end in one of the drives x1, x2}

test skew-3.3 {a name without a drive is refused} -body {
    uctile::skew::bits uctile_ckdrv_tiled
} -returnCodes error -match glob -result {skew: no bit count for 'uctile_ckdrv_tiled'*}

test skew-3.4 {the track is 38.4 squares of 0.088 ohm} -body {
    format %.4f [uctile::skew::track_ohm]
} -result 3.3792

test skew-3.5 {the x2 deck chains two bits a side in each row, one track apart, from the driver} -body {
    set deck [uctile::skew::deck [setup uctile_ckdrv_tiled_x2] 100]
    list [regexp -all -line {^Xbit_} $deck] \
        [regexp -inline -all -line {^R\S+_r1_l\d .*$} $deck]
} -result {8 {{Rckp_r1_l1 ckp ckp_r1_l1 3.3792} {Rckn_r1_l1 ckn ckn_r1_l1 3.3792} {Rckp_r1_l2 ckp_r1_l1 ckp_r1_l2 3.3792} {Rckn_r1_l2 ckn_r1_l1 ckn_r1_l2 3.3792}}}

test skew-3.6 {the x1 deck has one bit a side in each row} -body {
    set deck [uctile::skew::deck [setup uctile_ckdrv_finger_x1] 100]
    lsort [regexp -inline -all -line {^Xbit_\S+} $deck]
} -result {Xbit_r0_l1 Xbit_r0_r1 Xbit_r1_l1 Xbit_r1_r1}

test skew-3.7 {six bits do not split over two rows of two sides, four do} -body {
    list [llength [uctile::skew::spine [dict replace [setup uctile_ckdrv_tiled_x1] bits 4]]] \
        [catch {uctile::skew::spine [dict replace [setup uctile_ckdrv_tiled_x1] bits 6]} message] $message
} -result {20 1 {skew: 6 bits do not split evenly over 2 rows of two sides}}

test skew-3.8 {the driver and the bits follow their own port orders, with D held low} -body {
    set deck [uctile::skew::deck [setup uctile_ckdrv_tiled_x2 $slice_order] 100]
    regexp -line {^Xdriver .*$} $deck driver
    regexp -line {^Xbit_r0_r2 .*$} $deck bit
    list $driver $bit
} -result {{Xdriver vss ck ckn ckp vdd uctile_ckdrv_tiled_x2} {Xbit_r0_r2 q_r0_r2 vss vss ckn_r0_r2 ckp_r0_r2 vdd uctile_dff}}

test skew-3.9 {the x2 deck measures at the nearest and the farthest bit of row 0} -body {
    set deck [uctile::skew::deck [setup uctile_ckdrv_tiled_x2] 100]
    regexp -inline -all -line {^meas tran rise_\S+ when v\(ckp\S+\)=\S+ rise=1} $deck
} -result {{meas tran rise_near_ckp_50 when v(ckp_r0_l1)=0.6 rise=1} {meas tran rise_far_ckp_20 when v(ckp_r0_l2)=0.24 rise=1} {meas tran rise_far_ckp_50 when v(ckp_r0_l2)=0.6 rise=1} {meas tran rise_far_ckp_80 when v(ckp_r0_l2)=0.96 rise=1}}

test skew-3.10 {the cases are the smallest and largest transition of the index, in any order} -body {
    list [uctile::skew::transitions {0.3 0.01 0.1}] [uctile::skew::transitions {0.01 0.3 0.1}] \
        [lmap case [uctile::skew::cases] {uctile::skew::name $case}]
} -result {{0.01 0.3} {0.01 0.3} {ck_rise_10ps ck_fall_10ps ck_rise_300ps ck_fall_300ps}}

test skew-3.11 {an index with a garbled or a zero transition, or an empty one, fails} -body {
    list [catch {uctile::skew::transitions {0.01 O.3}} one] $one \
        [catch {uctile::skew::transitions {0 0.3}} two] $two \
        [catch {uctile::skew::transitions {}} three] $three
} -result {1 {skew: a transition of the CK index (ns) must be a finite decimal number, got "O.3"} 1 {skew: a transition of the CK index (ns) must be greater than 0, got 0} 1 {skew: the CK index is empty}}

test skew-3.12 {CK ramps for transition / 0.6, and the second cycle's edges are measured} -body {
    set wave [uctile::skew::waveform 60 1.2]
    list [lrange [dict get $wave points] 0 5] [dict get $wave starts] [dict get $wave stop]
} -result {{0 0 950.0 0 1050.0 1.2} {rise 3950.0 fall 5450.0} 7000}

test skew-3.13 {a ramp just inside the half period is allowed, one of exactly the half period fails} -body {
    list [dict exists [uctile::skew::waveform 899 1.2] points] \
        [catch {uctile::skew::waveform 900 1.2} message] $message
} -result {1 1 {skew: a CK transition of 900 ps ramps for 1500 ps, not within the half period of 1500 ps}}

test skew-3.16 {a CK transition of zero, NaN or one that overflows fails} -body {
    lmap transition {0 NaN 1e400} {
        list [catch {uctile::skew::waveform $transition 1.2} message] $message
    }
} -result {{1 {skew: the CK transition (ps) must be greater than 0, got 0}} {1 {skew: the CK transition (ps) must be a finite decimal number, got "NaN"}} {1 {skew: the CK transition (ps) must be a finite decimal number, got "1e400", which overflows to Inf}}}

test skew-3.14 {a driver netlist without the cell fails} -body {
    uctile::skew::ports ".subckt other CK CKP CKN VDD VSS\n.ends" uctile_ckdrv_tiled_x1 $uctile::skew::driver_ports
} -returnCodes error -result {skew: the netlist holds no subcircuit uctile_ckdrv_tiled_x1}

test skew-3.15 {a driver without CKN fails} -body {
    uctile::skew::ports ".subckt uctile_ckdrv_tiled_x1 CK CKP VDD VSS\n.ends" uctile_ckdrv_tiled_x1 $uctile::skew::driver_ports
} -returnCodes error -result {skew: uctile_ckdrv_tiled_x1 has ports 'CK CKP VDD VSS', expected CK CKP CKN VDD VSS in any order}

# Driver schematic and typical header for the runs
set channel [open [file join $root cells uctile_ckdrv_tiled_x1.cdl] r]
set netlist [write uctile_ckdrv_tiled_x1.spice [uctile::ngspice::cdl_to_spice [read $channel]]]
close $channel
set header [write header.spice [uctile::ngspice::header typ_1p20V_25C]]

proc settings {folder header netlist} {
    dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_VDD 1.2 SIGNOFF_CORNER typ_1p20V_25C
}

# Run the bench from the project root, as signoff does
proc bench {folder header netlist {cell uctile_ckdrv_tiled_x1}} {
    file mkdir $folder
    set here [pwd]
    cd $::root
    set status [catch {
        exec env {*}[lmap {name value} [settings $folder $header $netlist] {string cat $name = $value}] \
            [info nameofexecutable] [file join $::root benches skew.tcl] $cell 2>@1
    } printed]
    cd $here
    list $status $printed
}

puts "skew.test: the bench without a run"
test skew-4.1 {the bench refuses to run without signoff's settings} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    uctile::skew::bench uctile_ckdrv_tiled_x1
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {skew: SIGNOFF_HEADER is not set}

test skew-4.2 {a missing bit slice fails the bench, naming it} -setup {
    set saved [array get ::env SIGNOFF_*]
    file mkdir [file join $scratch missing]
    array set ::env [settings [file join $scratch missing] $header $netlist]
    set path $uctile::skew::slice_path
    set uctile::skew::slice_path [file join $scratch none uctile_dff.spice]
} -body {
    uctile::skew::bench uctile_ckdrv_tiled_x1
} -cleanup {
    set uctile::skew::slice_path $path
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
} -returnCodes error -match glob -result "skew: cannot read the extracted bit slice (make builds it) at [file join $scratch none uctile_dff.spice]: *"

test skew-4.3 {an unknown drive fails the bench with a non-zero exit} -body {
    bench [file join $scratch x4] $header $netlist uctile_ckdrv_tiled_x4
} -match glob -result {1 {skew: no bit count for 'uctile_ckdrv_tiled_x4'*}}

test skew-4.4 {a header of a kit that is not installed fails the bench with a non-zero exit} -body {
    set wrong [write nokit.spice ".lib [file join $::env(PDK_ROOT) nokit models cornerMOSlv.lib] mos_tt"]
    lassign [bench [file join $scratch nokit] $wrong $netlist] status printed
    list $status [string match "*ngspice*" $printed] [string match "*skew_near_ps*" $printed]
} -result {1 1 0}

# Run the bench from the project root with some settings changed (a value
# of "unset" leaves the setting out), from a run folder that holds a
# sentinel file, and return the exit code and what it printed
proc run_bench {folder changes} {
    file mkdir $folder
    set channel [open [file join $folder sentinel] w]
    puts $channel sentinel
    close $channel
    set unset {}
    set words {}
    dict for {name value} [dict merge [settings $folder $::header $::netlist] $changes] {
        if {$value eq "unset"} {
            lappend unset -u $name
        } else {
            lappend words $name=$value
        }
    }
    set here [pwd]
    cd $::root
    set status [catch {
        exec env {*}$unset {*}$words [info nameofexecutable] [file join $::root benches skew.tcl] uctile_ckdrv_tiled_x1 2>@1
    } printed options]
    cd $here
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $printed {} printed
    }
    list $code $printed
}

# Every file under a folder, with the sentinel's text
proc contents {folder} {
    set found {}
    foreach path [lsort [exec find $folder -mindepth 1]] {
        lappend found [string range $path [string length $folder/] end]
    }
    set channel [open [file join $folder sentinel] r]
    lappend found [string trim [read $channel]]
    close $channel
    return $found
}

puts "skew.test: refusing signoff's settings before any run starts"
set number 0
foreach {changes message} {
    {SIGNOFF_VDD -1.2} {skew: SIGNOFF_VDD must be greater than 0, got -1.2}
    {SIGNOFF_VDD 0} {skew: SIGNOFF_VDD must be greater than 0, got 0}
    {SIGNOFF_VDD Inf} {skew: SIGNOFF_VDD must be a finite decimal number, got "Inf"}
    {SIGNOFF_VDD NaN} {skew: SIGNOFF_VDD must be a finite decimal number, got "NaN"}
    {SIGNOFF_VDD 1e400} {skew: SIGNOFF_VDD must be a finite decimal number, got "1e400", which overflows to Inf}
    {SIGNOFF_VDD abc} {skew: SIGNOFF_VDD must be a finite decimal number, got "abc"}
    {SIGNOFF_VDD {}} {skew: SIGNOFF_VDD must be a finite decimal number, got ""}
    {SIGNOFF_VDD unset} {skew: SIGNOFF_VDD is not set}
    {SIGNOFF_NETLIST unset} {skew: SIGNOFF_NETLIST is not set}
    {SIGNOFF_NETLIST {}} {skew: SIGNOFF_NETLIST is empty}
    {SIGNOFF_NETLIST absent.spice} {skew: SIGNOFF_NETLIST names no readable file: @/absent.spice}
    {SIGNOFF_HEADER absent_header.spice} {skew: SIGNOFF_HEADER names no readable file: @/absent_header.spice}
} {
    incr number
    set message [string map [list @ $root] $message]
    test skew-6.$number "the bench refuses [list $changes], naming it, and leaves the run folder as it was" -body {
        set folder [file join $scratch refused_$number]
        lassign [run_bench $folder $changes] code printed
        list $code $printed [contents $folder]
    } -result [list 1 $message {sentinel sentinel}]
}

test skew-6.13 {a run folder that does not exist is refused, not made} -body {
    set folder [file join $scratch refused_folder]
    lassign [run_bench $folder [list SIGNOFF_DIR [file join $folder none]]] code printed
    list $code $printed [contents $folder]
} -result [list 1 "skew: SIGNOFF_DIR names no writable folder: [file join $scratch refused_folder none]" {sentinel sentinel}]

puts "skew.test: the bench on the tiled x1 schematic at typ_1p20V_25C"
lassign [bench [file join $scratch bench] $header $netlist] status printed
puts $printed

test skew-5.1 {the bench ends well and prints the three figures in a plausible range} -body {
    set figures [uctile::ngspice::measures $printed {skew_near_ps skew_far_ps spine_edge_ps}]
    dict with figures {}
    list $status [expr {$skew_near_ps < 60}] [expr {$skew_far_ps < 60}] \
        [expr {$spine_edge_ps > 0 && $spine_edge_ps < 150}]
} -result {0 1 1 1}

test skew-5.2 {the log shows every case, and the figures are the worst of its table} -body {
    set near {}
    set far {}
    set edges {}
    foreach {line name a b c d} [regexp -all -inline -line \
            {^skew: (ck_\w+) +near +(\S+) ps +far +(\S+) ps +far edges CKP +(\S+) ps CKN +(\S+) ps$} $printed] {
        dict set near $name $a
        dict set far $name $b
        dict set edges $name/CKP $c
        dict set edges $name/CKN $d
    }
    set figures [uctile::ngspice::measures $printed {skew_near_ps skew_far_ps spine_edge_ps}]
    list [dict keys $near] \
        [expr {abs([lindex [uctile::skew::worst $near] 1] - [dict get $figures skew_near_ps]) < 0.01}] \
        [expr {abs([lindex [uctile::skew::worst $far] 1] - [dict get $figures skew_far_ps]) < 0.01}] \
        [expr {abs([lindex [uctile::skew::worst $edges] 1] - [dict get $figures spine_edge_ps]) < 0.01}]
} -result {{ck_rise_10ps ck_fall_10ps ck_rise_300ps ck_fall_300ps} 1 1 1}

test skew-5.3 {no table line reads as a figure} -body {
    regexp -all -line {^skew:.*=} $printed
} -result 0

removeDirectory skew_scratch
cleanupTests
