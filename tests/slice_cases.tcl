# Slice procedure cases, run in Magic by tests/slice.test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic unit_device.tcl]
source [file join $root magic dff.tcl]
source [file join $root magic macro.tcl]
source [file join $root magic cells.tcl]

# Work in the scratch folder the test made, with one cell on disk
cd $::env(UCTILE_SCRATCH)
set channel [open slicecase_disk.mag w]
puts $channel "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 20 20\n<< end >>"
close $channel
load slicecase_leaf -silent
uctile::paint_box metal1 0 0 0.5 0.5

# Run one command in a fresh cell and report what it left there
proc run_case {name command} {
    load case_$name -silent
    set refused [catch {uplevel #0 $command} message]
    box values -100um -100um 100um 100um
    select area
    lassign [what -list] layers labels instances
    select clear
    set children [llength [cellname list children case_$name]]
    set drawn [expr {[llength $layers] || [llength $labels] || $children ? 1 : 0}]
    set boundary [expr {![catch {property FIXED_BBOX} bound] && [llength $bound] == 4}]
    set stray {}
    foreach cell {nocell uctile_dff} {
        if {[cellname list exists $cell] eq $cell} {
            lappend stray $cell
        }
    }
    set stray [expr {[llength $stray] ? [join $stray ,] : "none"}]
    set status [expr {$refused ? "refused" : "done"}]
    puts "CASE $name $status drawn=$drawn instances=$children boundary=$boundary stray=$stray [list [string map {\n { }} $message]]"
}

# Placing slices
puts "CASES place_slice"
run_case place_unknown_cell  {uctile::place_slice nocell 0 1}
run_case place_empty_cell    {uctile::place_slice {} 0 1}
run_case place_infinite_x    {uctile::place_slice slicecase_leaf Inf 1}
run_case place_nan_x         {uctile::place_slice slicecase_leaf NaN 1}
run_case place_overflow_x    {uctile::place_slice slicecase_leaf 1e400 1}
run_case place_garbled_x     {uctile::place_slice slicecase_leaf 1.2um 1}
run_case place_row_2         {uctile::place_slice slicecase_leaf 0 2}
run_case place_row_negative  {uctile::place_slice slicecase_leaf 0 -1}
run_case place_row_word      {uctile::place_slice slicecase_leaf 0 true}
run_case place_loaded        {uctile::place_slice slicecase_leaf 0 1}
run_case place_mirrored      {uctile::place_slice slicecase_leaf 7.68 0}
run_case place_on_path       {uctile::place_slice slicecase_disk 1.2 0}

# Slice shapes and pins
puts "CASES slice_shape"
run_case shape_garbled_x     {uctile::slice_shape {metal2 0 0 1 1} abc 1}
run_case shape_row_2         {uctile::slice_shape {metal2 0 0 1 1} 0 2}
run_case shape_short         {uctile::slice_shape {metal2 0 0 1} 0 1}
run_case shape_overflow      {uctile::slice_shape {metal2 0 0 1 1e400} 0 1}
run_case shape_good          {uctile::slice_shape {metal2 0 -0.22 1 0.22} 0.48 0}
run_case pin_infinite_x      {uctile::label_slice_pin Q {metal2 0 0 1 1} Inf 1}
run_case pin_good            {uctile::label_slice_pin Q {metal2 0 0 1 1} 0.48 1}

# Boundaries
puts "CASES set_boundary"
run_case boundary_garbled    {uctile::set_boundary abc}
run_case boundary_negative   {uctile::set_boundary -1}
run_case boundary_zero       {uctile::set_boundary 0}
run_case boundary_infinite   {uctile::set_boundary Inf}
run_case boundary_octal      {uctile::set_boundary 012}
run_case height_garbled      {uctile::set_boundary 2.0 abc}
run_case height_negative     {uctile::set_boundary 2.0 -1}
run_case boundary_good       {uctile::set_boundary 2.0 7.56}
run_case boundary_default    {uctile::set_boundary 2.0}

# Obstructions of the abstract
puts "CASES obstructions"
run_case halo_garbled        {uctile::paint_halo_obs abc}
run_case halo_infinite       {uctile::paint_halo_obs 2.0 Inf}
run_case halo_good           {uctile::paint_halo_obs 2.0}
run_case crossing_garbled    {uctile::paint_crossing_obs {0 abc} 3.78}
run_case crossing_odd        {uctile::paint_crossing_obs {0 0.48 1} 3.78}
run_case crossing_negative   {uctile::paint_crossing_obs {0 0.48} -1}
run_case crossing_good       {uctile::paint_crossing_obs {0 0.48} 3.78}

# Bit slice and its array, refused before the slice, and refused for a
# slice with the two-phase pins
puts "CASES dff"
run_case dff_array_before_dff {uctile::dff_array}
run_case dff_ports {lsort [dict keys [dict get [uctile::dff] pins]]}
set ::uctile::dff::pins [dict create D {metal2 0 0 1 1} CKP {metal3 0 0 1 1} CKN {metal3 0 2 1 3} \
    Q {metal2 2 0 3 1} VDD {metal1 0 3 1 4} VSS {metal1 0 -1 1 0}]
run_case dff_array_two_phase {uctile::dff_array}
load uctile_dff -silent
uctile::dff
run_case dff_array_after_dff {uctile::dff_array}

puts "CASES done"
exit 0
