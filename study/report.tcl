# Report helpers

namespace eval uctile::report {}

# Name the commit, leaving out the generated reports because every run rewrites them
proc uctile::report::commit_label {root reportPath} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        set commit uncommitted
    }
    if {[catch {exec git -C $root status --porcelain 2>@1} status]} {
        return "$commit (working tree state unknown: git status failed)"
    }
    set reports [file join reports *.md]
    foreach line [split $status \n] {
        if {[string trim $line] ne "" && ![string match "* $reports" $line]} {
            return "$commit + changes"
        }
    }
    return $commit
}

# Write a generated report
proc uctile::report::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
