# Unit-device request cases, run in Magic by tests/unit_device.test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic unit_device.tcl]

# Each case: name, arguments of uctile::unit_device, options last
set cases {
    finger_under_limit    {nmos 1.18 0.13 2 0.11 finger}
    finger_at_limit       {nmos 1.2 0.13 2 0.11 finger}
    finger_off_grid       {nmos 1.21 0.13 2 0.11 finger}
    finger_off_generator  {nmos 1.22 0.13 2 0.11 finger}
    finger_on_generator   {nmos 1.24 0.13 2 0.11 finger}
    d_under_limit         {nmos 1.2 0.13 2 0.105 finger}
    d_off_grid            {nmos 1.2 0.13 2 0.112 finger}
    d_off_generator       {nmos 1.2 0.13 2 0.115 finger}
    d_on_generator        {nmos 1.2 0.13 2 0.12 finger}
    units_under_limit     {nmos 0.6 0.13 0 0.11 finger}
    units_at_limit        {nmos 0.6 0.13 1 0.11 finger}
    units_not_whole       {nmos 0.6 0.13 1.5 0.11 finger}
    length_under_limit    {nmos 1.2 0.125 2 0.11 finger}
    length_off_generator  {nmos 1.2 0.135 2 0.11 finger}
    length_on_generator   {nmos 1.2 0.14 2 0.11 finger}
    unknown_type          {nfet 1.2 0.13 2 0.11 finger}
    unknown_style         {nmos 1.2 0.13 2 0.11 ring}
    garbled_width         {nmos abc 0.13 2 0.11 finger}
    pmos_tiled_at_limit   {pmos 1.2 0.13 2 0.11 tiled}
    nmos_tiled_at_limit   {nmos 1.2 0.13 2 0.11 tiled}
    pmos_under_limit      {pmos 1.18 0.13 2 0.11 tiled}
    islands_at_cell_edge  {pmos 0.6 0.14 1 0.2 tiled}
    nmos_tiled_one_unit   {nmos 0.6 0.13 1 0.11 tiled}
    nmos_at_band          {nmos 1.92 0.13 1 0.11 finger}
    nmos_past_band        {nmos 1.93 0.13 1 0.11 finger}
    pmos_at_band          {pmos 2.48 0.13 1 0.11 finger}
    pmos_past_band        {pmos 2.49 0.13 1 0.11 finger}
    nmos_tiled_at_band    {nmos 3.84 0.13 2 0.11 tiled}
    nmos_tiled_past_band  {nmos 3.86 0.13 2 0.11 tiled}
    pmos_tiled_at_band    {pmos 4.96 0.13 2 0.11 tiled}
    pmos_tiled_past_band  {pmos 4.98 0.13 2 0.11 tiled}
    finger_of_1p2         {nmos 2.4 0.13 1 0.11 finger}
    finger_of_100         {nmos 200 0.13 1 0.11 finger}
    width_of_1e5          {nmos 1e5 0.13 2 0.11 finger}
    width_of_1e9          {nmos 1e9 0.13 2 0.11 finger}
    infinite_width        {nmos Inf 0.13 2 0.11 finger}
    overflowing_width     {nmos 1e400 0.13 2 0.11 finger}
    length_of_1e7         {nmos 1.2 1e7 2 0.11 finger}
    d_of_1e7              {nmos 1.2 0.13 2 1e7 finger}
    infinite_length       {nmos 1.2 Inf 2 0.11 finger}
    length_not_number     {nmos 1.2 NaN 2 0.11 finger}
    infinite_d            {nmos 1.2 0.13 2 Inf finger}
    d_not_number          {nmos 1.2 0.13 2 NaN finger}
    length_past_kit       {nmos 0.6 10.01 1 0.11 finger}
    length_at_kit_too_wide {nmos 0.6 10 1 0.11 finger}
    length_at_width       {nmos 0.6 5.36 1 0.11 finger}
    length_past_width     {nmos 0.6 5.37 1 0.11 finger}
    d_past_limit          {nmos 0.6 0.13 1 2.01 finger}
    d_at_limit            {nmos 0.6 0.13 1 2.0 finger}
    units_octal           {nmos 1.2 0.13 010 0.11 finger}
    units_hexadecimal     {nmos 1.2 0.13 0x2 0.11 finger}
    units_at_width        {nmos 6.6 0.13 11 0.11 finger}
    units_past_width      {nmos 7.2 0.13 12 0.11 finger}
    pmos_units_at_width   {pmos 6.0 0.13 10 0.11 finger}
    pmos_units_past_width {pmos 6.6 0.13 11 0.11 finger}
    options_odd           {nmos 1.2 0.13 2 0.11 finger labels}
    options_odd_pair      {nmos 1.2 0.13 2 0.11 finger {labels 1 labels}}
    options_unbalanced    {nmos 1.2 0.13 2 0.11 finger \{}
    options_unknown       {nmos 1.2 0.13 2 0.11 finger {colour 1}}
    labels_not_boolean    {nmos 1.2 0.13 2 0.11 finger {labels maybe}}
    labels_on             {nmos 1.2 0.13 2 0.11 finger {labels 1}}
    labels_off            {nmos 1.2 0.13 2 0.11 finger {labels no}}
}

# Run each case in a fresh cell and report what was drawn
foreach {name arguments} $cases {
    load case_$name -silent
    set refused [catch {uctile::unit_device {*}$arguments} message]
    box values -100um -100um 100um 100um
    select area
    lassign [what -list] layers labels instances
    select clear
    set labelled [llength [lsort -unique [lmap label $labels {lindex $label 0}]]]
    set children [llength [cellname list children case_$name]]
    set drawn [expr {[llength $layers] || $children || $labelled ? 1 : 0}]

    # Check what was drawn with Magic's DRC and against the predicted size
    set errors 0
    set size none
    if {$drawn} {
        set errors [tcl::mathop::+ 0 {*}[dict values [uctile::flat_drc case_$name]]]
        select top cell
        set previous [units]
        units microns
        lassign [box values] x1 y1 x2 y2
        units {*}$previous
        set size [format %.3fx%.3f [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        if {!$refused} {
            set predicted [uctile::formulas::cell_size {*}[lrange $arguments 0 5]]
            set expected [format %.3fx%.3f [dict get $predicted width_um] [dict get $predicted height_um]]
            if {$size eq $expected} {
                set size predicted
            } else {
                append size "(predicted_$expected)"
            }
        }
    }
    set status [expr {$refused ? "refused" : "drawn"}]
    puts "CASE $name $status drawn=$drawn instances=$children labels=$labelled drc=$errors size=$size [list [string map {\n { }} $message]]"
}
puts "CASES done"
exit 0
