# Uctile test suites

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# Run each suite in its own tclsh
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    puts "all: running $name"
    set channel [open |[list [info nameofexecutable] $suite 2>@1] r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line \n
    }
    catch {close $channel}
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    if {$skip > 0} {
        puts "all: $name skipped $skip tests, which counts as failed"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

# Count a suite that gave no result as one failure
foreach name $broken {
    puts "all: $name ended without a result line"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
