# Datasheet tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char datasheet.tcl]

set scratch [makeDirectory datasheet_scratch]
set channel [open [file join $root tests cases liberty_expected.lib] r]
set fixture [read $channel]
close $channel

# Give the fixture's Q an internal power table, as the characteriser does
set q_power {      internal_power () {
        related_pin : "CKP";
        rise_power (power_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.0051, 0.0062", "0.0073, 0.0084");
        }
        fall_power (power_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.0011, 0.0022", "0.0033, 0.0044");
        }
      }
}
set power_template {  power_lut_template (power_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
  }
}
set q_end "            \"0.029, 0.084\" \\\n          );\n        \}\n      \}\n"
set power_start "  power_lut_template (power_template_2) \{"
set typ [string map [list $q_end $q_end$q_power $power_start $power_template$power_start] $fixture]
set slow [string map {{"0.101, 0.152"} {"0.201, 0.252"} {cell_leakage_power : 13.875;} {cell_leakage_power : 41.5;}} $typ]
set fast [string map {{"0.101, 0.152"} {"0.061, 0.082"} {capacitance : 0.0021;} {capacitance : 0.0023;}} $typ]

set lef [join {
    "VERSION 5.7 ;"
    "MACRO uctile_dff"
    "  CLASS BLOCK ;"
    "  SIZE 2.400 BY 3.780 ;"
    "END uctile_dff"
    "END LIBRARY"
} \n]
set template {    define race_skew_bound_ps  45   "largest skew between CKP and CKN"}

# Table text whose entry at row r and column c is base + r/100 + c/1000 ns, so
# that each value names its table, row and column
proc arc_table {group base} {
    set rows {}
    foreach row {0 1 2 3} {
        set entries [lmap column {0 1 2} {format %.3f [expr {$base + $row / 100.0 + $column / 1000.0}]}]
        lappend rows "            \"[join $entries {, }]\""
    }
    return [join [list \
        "        $group (delay_template_4x3) \{" \
        "          index_1 (\"0.005, 0.01, 0.035, 0.2\");" \
        "          index_2 (\"0.002, 0.01, 0.05\");" \
        "          values ( \\" \
        "[join $rows ", \\\n"] \\" \
        "          );" \
        "        \}" \
    ] \n]
}

proc arc {phase function sense bases} {
    set tables [lmap group {cell_rise rise_transition cell_fall fall_transition} base $bases {arc_table $group $base}]
    return [join [list \
        "    pin ($phase) \{" \
        "      direction : output;" \
        "      capacitance : 0;" \
        "      max_capacitance : [expr {$phase eq "CKP" ? 0.048 : 0.036}];" \
        "      function : \"$function\";" \
        "      timing () \{" \
        "        related_pin : \"CK\";" \
        "        timing_type : combinational;" \
        "        timing_sense : $sense;" \
        {*}$tables \
        "      \}" \
        "    \}" \
    ] \n]
}

# Driver fixture on the fixture's library head. The point is the third CK
# transition (35 ps) and the second load (10 fF), so every delay and transition
# at the point ends in 21 ps; CKP's tables start at 100 to 400 ps and CKN's at
# 500 to 800 ps, rise before fall.
set driver_cell {  lu_table_template (delay_template_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.035, 0.2");
    index_2 ("0.002, 0.01, 0.05");
  }
  power_lut_template (power_template_4) {
    variable_1 : input_transition_time;
    index_1 ("0.005, 0.01, 0.035, 0.2");
  }
  cell (uctile_ckdrv_finger_x1) {
    area : 61.6896;
    cell_leakage_power : 167.5;
    leakage_power () {
      when : "!CK";
      value : 177;
    }
    leakage_power () {
      when : "CK";
      value : 158;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0087;
      max_transition : 0.3;
      internal_power () {
        rise_power (power_template_4) {
          index_1 ("0.005, 0.01, 0.035, 0.2");
          values ("0.0071, 0.0062, 0.0053, 0.0044");
        }
        fall_power (power_template_4) {
          index_1 ("0.005, 0.01, 0.035, 0.2");
          values ("0.0201, 0.0192, 0.0183, 0.0174");
        }
      }
    }
%CKP%
%CKN%
  }
}
set driver_typ [string range $fixture 0 [string first "  cell (uctile_dff)" $fixture]-1][string map [list \
    %CKP% [arc CKP CK positive_unate {0.1 0.3 0.2 0.4}] \
    %CKN% [arc CKN !CK negative_unate {0.5 0.7 0.6 0.8}] \
] $driver_cell]\}\n
set driver_slow [string map {0.121 0.171 {cell_leakage_power : 167.5;} {cell_leakage_power : 920;}} $driver_typ]
set driver_fast [string map {0.121 0.091 {capacitance : 0.0087;} {capacitance : 0.0089;}} $driver_typ]
set driver_lef [join {
    "VERSION 5.7 ;"
    "MACRO uctile_ckdrv_finger_x1"
    "  CLASS BLOCK ;"
    "  SIZE 8.160 BY 7.560 ;"
    "  PIN VDD"
    "    DIRECTION INOUT ;"
    "    USE POWER ;"
    "  END VDD"
    "  PIN VSS"
    "    DIRECTION INOUT ;"
    "    USE GROUND ;"
    "  END VSS"
    "END uctile_ckdrv_finger_x1"
    "END LIBRARY"
} \n]
set driver_template $template

# Page of a fixture, with changes to each text; prefix driver_ takes the
# driver fixture
proc sheet {{maps {}} {cell uctile_dff} {prefix ""}} {
    foreach name {typ slow fast lef template} {
        set $name [set ::$prefix$name]
        if {[dict exists $maps $name]} {
            set $name [string map [dict get $maps $name] [set $name]]
        }
        if {[dict exists $maps all] && $name in {typ slow fast}} {
            set $name [string map [dict get $maps all] [set $name]]
        }
    }
    uctile::datasheet::page $cell $typ $slow $fast $lef $template "at commit abc1234"
}

# Cells of the table row that starts with a label
proc row {page label} {
    foreach line [split $page \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            return [lrange $cells 1 end]
        }
    }
    return "no row $label"
}

puts "datasheet.test: nearest entry and number format"
foreach {name points target result} {
    lower_nearer {0.02 0.2} 0.03 0
    upper_nearer {0.001 0.01} 0.008 1
    inner_upper {0.01 0.025 0.04} 0.03 1
    inner_lower {0.01 0.02 0.045 0.1} 0.03 1
    inner_above {0.01 0.04 0.1} 0.03 1
    equal {0.02 0.04} 0.03 0
} {
    test datasheet-1.$name "nearest: $name" -body {
        uctile::datasheet::nearest $points $target
    } -result $result
}

test datasheet-1.significant {three significant digits, no exponent} -body {
    lmap value {152.00000000000003 63.0 1234 0.005584 -437.5 0 2.10 -0.0001 99.96} {
        uctile::datasheet::significant $value
    }
} -result {152 63 1230 0.00558 -438 0 2.1 -0.0001 100}

test datasheet-1.provenance {the commit of lib/, clean, changed or none} -body {
    list [uctile::datasheet::provenance abc1234 ""] \
        [uctile::datasheet::provenance abc1234 " M lib/uctile_typ_1p20V_25C.lib"] \
        [uctile::datasheet::provenance "" "?? lib/"]
} -result {{at commit abc1234} {at commit abc1234 with uncommitted lib/ changes} {with uncommitted lib/ changes (no commit holds lib/ yet)}}

puts "datasheet.test: the page of the fixture"
set page [sheet]

test datasheet-2.head {comment, title and the skew from the template} -body {
    set lines [split $page \n]
    list [lindex $lines 0] [lindex $lines 1] [string match "*within 45 ps at every bit*" [lindex $lines 3]]
} -result {{<!-- Generated by char/datasheet.tcl from lib/ and lef/; do not edit. -->} {# uctile_dff datasheet} 1}

test datasheet-2.pins {pin rows with capacitance in fF at each corner} -body {
    lmap pin {D CKP CKN Q} {row $page $pin}
} -result [list \
    {input {data in, taken at the rising edge of CKP} 1.2 1.2 1.2} \
    {input {clock phase from the spine, Q takes D at its rising edge} 2.1 2.1 2.3} \
    {input {clock phase from the spine, the complement of CKP} 1.9 1.9 1.9} \
    {output {data out, function `IQ`} 0 0 0}]

test datasheet-2.point {delays and transitions at 20 ps and 10 fF, corners in order} -body {
    list [string match "*CKP transition of 20 ps and a Q load of 10 fF, the table entries nearest to 30 ps and 8 fF.*" $page] \
        {*}[lmap label {
            "CKP to Q delay, Q rising" "CKP to Q delay, Q falling" "Q transition, rising" "Q transition, falling"
        } {row $page $label}]
} -result {1 {ps 152 252 82} {ps 138 138 138} {ps 92 92 92} {ps 81 81 81}}

test datasheet-2.constraints {largest setup, hold and pulse width, rise and fall apart} -body {
    lmap label {
        "D setup, D rising (largest)" "D setup, D falling (largest)"
        "D hold, D rising (largest)" "D hold, D falling (largest)"
        "CKP pulse width, high (largest)" "CKP pulse width, low (largest)"
    } {lrange [row $page $label] 0 1}
} -result {{ps 63} {ps 71} {ps 9} {ps 3} {ps 125} {ps 145}}

test datasheet-2.rest {area, energies, leakage and limits} -body {
    lmap label {
        "area (LEF)" "CKP internal energy per cycle" "Q internal energy per capture pair"
        "mean leakage" "CKP max_transition" "Q max_capacitance"
    } {row $page $label}
} -result {{um2 9.072 9.072 9.072} {fJ 3.23 3.23 3.23} {fJ 8.4 8.4 8.4} {pW 13.9 41.5 13.9} {ps 500 500 500} {fF 50 50 50}}

test datasheet-2.data {D energies at the first D transition, the master open and shut apart, corners in order} -body {
    set page_d [sheet {
        slow {{"0.0093, 0.0089, 0.0079"} {"0.0193, 0.0089, 0.0079"}}
        fast {{"0.0042, 0.00398, 0.00403"} {"0.0142, 0.00398, 0.00403"}}
    }]
    list [string match "*rise plus fall entry at the first D transition (10 ps), with the master open (CKP low) and shut (CKP high).*" $page_d] \
        [string match "*Setup and hold are the data times at which CKP to Q has grown by 10 % over its value with D long settled.*" $page_d] \
        [row $page_d "D internal energy per edge pair, master open"] [row $page_d "D internal energy per edge pair, master shut"]
} -result {1 1 {fJ 20.7 30.7 20.7} {fJ 5.4 5.4 15.4}}

test datasheet-2.when {the D groups are told apart by their when, not their order} -body {
    set swapped [sheet {all {{when : "!CKP";} {when : "CKP";} {when : "CKP";} {when : "!CKP";}}}]
    list [row $swapped "D internal energy per edge pair, master open"] [row $swapped "D internal energy per edge pair, master shut"]
} -result {{fJ 5.4 5.4 5.4} {fJ 20.7 20.7 20.7}}

test datasheet-2.tail {closing line and length} -body {
    list [lindex [split [string trimright $page] \n] end] [expr {[llength [split $page \n]] < 45}]
} -result {{Made by `tclsh char/datasheet.tcl uctile_dff` from the Liberty files at commit abc1234.} 1}

test datasheet-2.nanowatt {leakage of 1 nW or more is given in nW} -body {
    row [sheet {slow {{cell_leakage_power : 41.5;} {cell_leakage_power : 2500;}}}] "mean leakage"
} -result {nW 0.0139 2.5 0.0139}

puts "datasheet.test: nearest index in the tables"
test datasheet-3.transition {a CKP index of 10 and 45 ps takes 45 ps} -body {
    set shifted [sheet {all {{0.02, 0.2} {0.01, 0.045}}}]
    list [string match "*CKP transition of 45 ps and a Q load of 10 fF*" $shifted] \
        [row $shifted "CKP to Q delay, Q rising"] [row $shifted "Q internal energy per capture pair"] \
        [row $shifted "CKP internal energy per cycle"]
} -result {1 {ps 174 174 174} {fJ 12.8 12.8 12.8} {fJ 3.23 3.23 3.23}}

test datasheet-3.load {a load index of 1 and 17 fF takes 1 fF} -body {
    set shifted [sheet {all {{0.001, 0.01} {0.001, 0.017}}}]
    list [string match "*CKP transition of 20 ps and a Q load of 1 fF*" $shifted] \
        [row $shifted "CKP to Q delay, Q falling"] [row $shifted "Q transition, rising"] \
        [row $shifted "Q internal energy per capture pair"]
} -result {1 {ps 94 94 94} {ps 31 31 31} {fJ 6.2 6.2 6.2}}

puts "datasheet.test: refused inputs"
set area_line [expr {[lsearch [split $fast \n] {*area : 18.144;}] + 1}]
foreach {name maps cell result} [list \
    no_description {} nocell \
        "datasheet: char/datasheet.tcl has no description of cell nocell" \
    no_cell {slow {{cell (uctile_dff)} {cell (uctile_other)}}} uctile_dff \
        "datasheet: slow Liberty: specify: library uctile_fixture has 0 cell groups named uctile_dff" \
    no_table {typ {{cell_fall (} {cell_fal (}}} uctile_dff \
        "datasheet: typ Liberty, pin Q, rising_edge from CKP: specify: timing has 0 cell_fall tables" \
    no_power [list fast [list $q_power {}]] uctile_dff \
        "datasheet: fast Liberty, pin Q, internal_power: Q has 0 internal_power groups, expected one" \
    no_open [list typ [list {        when : "!CKP";} {}]] uctile_dff \
        "datasheet: typ Liberty, pin D, internal_power: D has 0 internal_power groups when !CKP, expected one" \
    no_shut {fast {{when : "CKP";} {when : "CKP & CKN";}}} uctile_dff \
        "datasheet: fast Liberty, pin D, internal_power: D has 0 internal_power groups when CKP, expected one" \
    two_open {slow {{when : "CKP";} {when : "!CKP";}}} uctile_dff \
        "datasheet: slow Liberty, pin D, internal_power: D has 2 internal_power groups when !CKP, expected one" \
    garbled_d_energy {typ {{"0.0114, 0.0112, 0.0111"} {"0.01l4, 0.0112, 0.0111"}}} uctile_dff \
        "datasheet: typ Liberty, pin D, internal_power: specify: fall_power values must be a finite decimal number, got \"0.01l4\"" \
    d_start {slow {{index_1 ("0.01, 0.1, 0.3");} {index_1 ("0.02, 0.1, 0.3");}}} uctile_dff \
        "datasheet: the slow Liberty starts its D energy tables at 0.02 ns, the typ Liberty at 0.01 ns" \
    d_variable [list typ [list "(power_template_3) \{\n    variable_1 : input_transition_time;" "(power_template_3) \{\n    variable_1 : input_net_transition;"]] uctile_dff \
        "datasheet: typ Liberty, pin D, internal_power: rise_power has variables input_net_transition, expected input_transition_time" \
    ckp_variable [list slow [list "(power_template_2) \{\n    variable_1 : input_transition_time;" "(power_template_2) \{\n    variable_1 : input_net_transition;"]] uctile_dff \
        "datasheet: slow Liberty, pin CKP, internal_power: rise_power has variables input_net_transition, expected input_transition_time" \
    q_variable [list fast [list "(power_template_2x2) \{\n    variable_1 : input_transition_time;" "(power_template_2x2) \{\n    variable_1 : input_net_transition;"]] uctile_dff \
        "datasheet: fast Liberty, pin Q, internal_power: rise_power has variables input_net_transition total_output_net_capacitance, expected input_transition_time total_output_net_capacitance" \
    no_attribute {typ {{max_capacitance : 0.05;} {}}} uctile_dff \
        "datasheet: typ Liberty, pin Q: specify: pin Q has no max_capacitance" \
    no_pin {slow {{pin (CKN)} {pin (CKX)}}} uctile_dff \
        "datasheet: the slow Liberty has no pin CKN" \
    no_role {all {{pin (CKN)} {pin (CKX)}}} uctile_dff \
        "datasheet: char/datasheet.tcl gives no role for pin CKX of uctile_dff" \
    garbled {fast {{area : 18.144;} {area 18.144;}}} uctile_dff \
        "datasheet: fast Liberty: specify: line $area_line cannot be read: 'area 18.144;'" \
    not_number {typ {{"0.094, 0.138"} {"0.094, 0.1x8"}}} uctile_dff \
        "datasheet: typ Liberty, pin Q, rising_edge from CKP: specify: cell_fall values must be a finite decimal number, got \"0.1x8\"" \
    overflow {typ {{"0.094, 0.138"} {"0.094, 1e400"}}} uctile_dff \
        "datasheet: typ Liberty, pin Q, rising_edge from CKP: specify: cell_fall values must be a finite decimal number, got \"1e400\", which overflows to Inf" \
    negative_delay {slow {{"0.094, 0.138"} {"0.094, -0.138"}}} uctile_dff \
        "datasheet: slow Liberty, pin Q, rising_edge from CKP: specify: cell_fall values must not be negative, got -0.138" \
    capacitance_overflow {fast {{capacitance : 0.0023;} {capacitance : 1e400;}}} uctile_dff \
        "datasheet: fast Liberty, pin CKP: capacitance must be a finite decimal number, got \"1e400\", which overflows to Inf" \
    capacitance_word {typ {{capacitance : 0.0012;} {capacitance : low;}}} uctile_dff \
        "datasheet: typ Liberty, pin D: capacitance must be a finite decimal number, got \"low\"" \
    voltage_octal {slow {{nom_voltage : 1.2;} {nom_voltage : 01;}}} uctile_dff \
        "datasheet: slow Liberty: nom_voltage must be a finite decimal number, got \"01\", whose leading zero Tcl reads as octal" \
    leakage_infinity {typ {{cell_leakage_power : 13.875;} {cell_leakage_power : Inf;}}} uctile_dff \
        "datasheet: typ Liberty: cell_leakage_power must be a finite decimal number, got \"Inf\"" \
    transition_hex {fast {{max_transition : 0.5;} {max_transition : 0x1;}}} uctile_dff \
        "datasheet: fast Liberty, pin CKP: max_transition must be a finite decimal number, got \"0x1\"" \
    load_nan {typ {{max_capacitance : 0.05;} {max_capacitance : NaN;}}} uctile_dff \
        "datasheet: typ Liberty, pin Q: max_capacitance must be a finite decimal number, got \"NaN\"" \
    unit {typ {{time_unit : "1ns";} {time_unit : "1ps";}}} uctile_dff \
        "datasheet: typ Liberty has time_unit 1ps, expected 1ns" \
    corners_apart {fast {{0.001, 0.01} {0.001, 0.017}}} uctile_dff \
        "datasheet: the fast Liberty takes its point at 0.02 ns and 0.001 pF, the typ Liberty at 0.02 ns and 0.01 pF" \
    no_size {lef {{  SIZE 2.400 BY 3.780 ;} {}}} uctile_dff \
        "lef: MACRO uctile_dff in the LEF has no SIZE" \
    bad_size {lef {{BY 3.780} {BY x}}} uctile_dff \
        "lef: MACRO uctile_dff SIZE height must be a finite decimal number, got \"x\"" \
    size_overflow {lef {{BY 3.780} {BY 3e400}}} uctile_dff \
        "lef: MACRO uctile_dff SIZE height must be a finite decimal number, got \"3e400\", which overflows to Inf" \
    no_macro {lef {{MACRO uctile_dff} {MACRO uctile_dff_array}}} uctile_dff \
        "lef: the LEF has no MACRO uctile_dff" \
    no_skew {template {race_skew_bound_ps race_skew}} uctile_dff \
        "datasheet: the template has no race_skew_bound_ps" \
    bad_skew {template {{45 } {4x5 }}} uctile_dff \
        "datasheet: the template's race_skew_bound_ps must be a finite decimal number, got \"4x5\"" \
    zero_skew {template {{45 } {0 }}} uctile_dff \
        "datasheet: the template's race_skew_bound_ps must be greater than 0, got 0" \
    octal_skew {template {{45 } {045 }}} uctile_dff \
        "datasheet: the template's race_skew_bound_ps must be a finite decimal number, got \"045\", whose leading zero Tcl reads as octal" \
] {
    test datasheet-4.$name "refused: $name" -body {
        sheet $maps $cell
    } -returnCodes error -result $result
}

puts "datasheet.test: writing the page"
# Build a project root in the scratch folder
proc project {folder {cell uctile_dff} {prefix ""}} {
    foreach {path text} [list \
        lib/uctile_typ_1p20V_25C.lib [set ::${prefix}typ] lib/uctile_slow_1p08V_125C.lib [set ::${prefix}slow] \
        lib/uctile_fast_1p32V_m40C.lib [set ::${prefix}fast] lef/$cell.lef [set ::${prefix}lef] \
        magic/template.tcl [set ::${prefix}template] \
    ] {
        file mkdir [file dirname [file join $folder $path]]
        set channel [open [file join $folder $path] w]
        puts -nonewline $channel $text
        close $channel
    }
}

test datasheet-5.write {the written page is the page of the texts} -setup {
    project [file join $scratch whole]
} -body {
    set message [uctile::datasheet::write [file join $scratch whole] uctile_dff "at commit abc1234"]
    set channel [open [file join $scratch whole doc datasheets uctile_dff.md] r]
    fconfigure $channel -encoding utf-8
    set written [read $channel]
    close $channel
    list $message [expr {$written eq $page}]
} -result [list "datasheet: wrote [file join $scratch whole doc datasheets uctile_dff.md]" 1]

test datasheet-5.missing {a missing file is named} -setup {
    project [file join $scratch part]
    file delete [file join $scratch part lib uctile_slow_1p08V_125C.lib]
} -body {
    uctile::datasheet::write [file join $scratch part] uctile_dff "at commit abc1234"
} -returnCodes error -match glob -result "datasheet: cannot read [file join $scratch part lib uctile_slow_1p08V_125C.lib]: *"

test datasheet-5.usage {the command line wants one cell} -body {
    list [catch {exec [info nameofexecutable] [file join $root char datasheet.tcl]} message] $message
} -result {1 {usage: tclsh char/datasheet.tcl CELL}}

test datasheet-5.exit {an unknown cell ends the command with its message} -body {
    list [catch {exec [info nameofexecutable] [file join $root char datasheet.tcl] nocell} message] \
        [string match "datasheet: cannot read */lef/nocell.lef*" $message]
} -result {1 1}

puts "datasheet.test: the page of the driver fixture"
set driver_page [sheet {} uctile_ckdrv_finger_x1 driver_]

test datasheet-6.head {title, the driver's own text and the skew from the template} -body {
    set summary [lindex [split $driver_page \n] 3]
    list [lindex [split $driver_page \n] 1] \
        [string match "`uctile_ckdrv_finger_x1` is the clock driver slice of a 4-bit *finger style*" $summary] \
        [string match "*CKP follows CK through two inverters. CKN is CK inverted once*cross within 45 ps*" $summary] \
        [string match *%* $summary]
} -result {{# uctile_ckdrv_finger_x1 datasheet} 1 1 0}

test datasheet-6.pins {CK capacitance at each corner, outputs and supplies without} -body {
    lmap pin {CK CKP CKN VDD VSS} {row $driver_page $pin}
} -result [list \
    {input {macro clock} 8.7 8.7 8.9} \
    {output {spine phase for the CKP pins of the bit slices, function `CK`} {} {} {}} \
    {output {spine phase for the CKN pins of the bit slices, function `!CK`} {} {} {}} \
    {supply {power, Metal1 rails at the top and bottom edges} {} {} {}} \
    {supply {ground, Metal1 rail in the middle, shared by both rows} {} {} {}}]

test datasheet-6.point {each phase, rise and fall apart, at 35 ps and 10 fF, corners in order} -body {
    list [string match "*CK transition of 35 ps and a load of 10 fF on each phase, the table entries nearest to 30 ps and to 12 fF,*" $driver_page] \
        {*}[lmap label {
            "CK to CKP delay, CKP rising" "CK to CKP delay, CKP falling"
            "CKP transition, rising" "CKP transition, falling"
            "CK to CKN delay, CKN rising" "CK to CKN delay, CKN falling"
            "CKN transition, rising" "CKN transition, falling"
        } {row $driver_page $label}]
} -result {1 {ps 121 171 91} {ps 221 221 221} {ps 321 321 321} {ps 421 421 421} {ps 521 521 521} {ps 621 621 621} {ps 721 721 721} {ps 821 821 821}}

test datasheet-6.rest {area, CK energy at the first index, leakage and limits} -body {
    list [string match "*rise plus fall entry at the first CK transition (5 ps)*" $driver_page] \
        {*}[lmap label {
            "area (LEF)" "CK internal energy per cycle" "mean leakage"
            "CK max_transition" "CKP max_capacitance" "CKN max_capacitance"
        } {row $driver_page $label}]
} -result {1 {um2 61.69 61.69 61.69} {fJ 27.2 27.2 27.2} {pW 168 920 168} {ps 300 300 300} {fF 48 48 48} {fF 36 36 36}}

test datasheet-6.tail {closing line names the driver} -body {
    list [lindex [split [string trimright $driver_page] \n] end] [expr {[llength [split $driver_page \n]] < 45}]
} -result {{Made by `tclsh char/datasheet.tcl uctile_ckdrv_finger_x1` from the Liberty files at commit abc1234.} 1}

puts "datasheet.test: the driver's spine load and nearest index"
test datasheet-7.transition {a CK index of 5, 25, 100 and 200 ps takes 25 ps, the energy still the first} -body {
    set shifted [sheet {all {{0.005, 0.01, 0.035, 0.2} {0.005, 0.025, 0.1, 0.2}}} uctile_ckdrv_finger_x1 driver_]
    list [string match "*CK transition of 25 ps and a load of 10 fF*" $shifted] \
        [row $shifted "CK to CKP delay, CKP falling"] [row $shifted "CKN transition, rising"] \
        [row $shifted "CK internal energy per cycle"]
} -result {1 {ps 211 211 211} {ps 711 711 711} {fJ 27.2 27.2 27.2}}

test datasheet-7.load {a load index of 2, 16 and 30 fF takes 16 fF for x1 and 30 fF for x2} -body {
    set loads {{0.002, 0.01, 0.05} {0.002, 0.016, 0.03}}
    set x1 [sheet [list all $loads] uctile_ckdrv_finger_x1 driver_]
    set renamed [list {*}$loads uctile_ckdrv_finger_x1 uctile_ckdrv_finger_x2]
    set x2 [sheet [list all $renamed lef $renamed] uctile_ckdrv_finger_x2 driver_]
    list [string match "*a load of 16 fF on each phase, the table entries nearest to 30 ps and to 12 fF,*" $x1] \
        [string match "*a load of 30 fF on each phase, the table entries nearest to 30 ps and to 24 fF,*" $x2] \
        [row $x1 "CK to CKN delay, CKN falling"] [row $x2 "CK to CKN delay, CKN falling"] \
        [string match "*of an 8-bit *" $x2]
} -result {1 1 {ps 621 621 621} {ps 622 622 622} 1}

puts "datasheet.test: refused driver inputs"
set power_start [string first "      internal_power () \{" $driver_typ]
set power_end [string first "    pin (CKP)" $driver_typ]
set ck_power [string range $driver_typ $power_start [expr {$power_end - 6}]]
set ck_line [expr {[lsearch [split $driver_slow \n] {*max_capacitance : 0.036;}] + 1}]
set flop_group {area : 61.6896;
    ff (IQ,IQN) {
      next_state : "CK";
      clocked_on : "CK";
    }}
foreach {name maps result} [list \
    no_ck_power [list typ [list $ck_power {}]] \
        "datasheet: typ Liberty, pin CK, internal_power: CK has 0 internal_power groups, expected one" \
    no_fall_power {fast {{fall_power (} {fall_pow (}}} \
        "datasheet: fast Liberty, pin CK, internal_power: specify: internal_power has 0 fall_power tables" \
    ck_variable [list typ [list "(power_template_4) \{\n    variable_1 : input_transition_time;" "(power_template_4) \{\n    variable_1 : input_net_transition;"]] \
        "datasheet: typ Liberty, pin CK, internal_power: rise_power has variables input_net_transition, expected input_transition_time" \
    neither {all {{timing_type : combinational;} {timing_type : rising_edge;}}} \
        "datasheet: typ Liberty: cell uctile_ckdrv_finger_x1 has neither an ff group nor a combinational arc" \
    flop_at_slow [list slow [list {area : 61.6896;} $flop_group]] \
        "datasheet: the slow Liberty makes uctile_ckdrv_finger_x1 a flip-flop, the typ Liberty a driver" \
    swapped_sense {typ {positive_unate negative_unate negative_unate positive_unate}} \
        "datasheet: typ Liberty, pin CKP, combinational from CK: timing_sense is negative_unate, expected positive_unate" \
    no_phase {all {{pin (CKN)} {pin (CKM)}}} \
        "datasheet: typ Liberty, pin CKN: specify: cell uctile_ckdrv_finger_x1 has 0 pin groups named CKN" \
    garbled {slow {{max_capacitance : 0.036;} {max_capacitance 0.036;}}} \
        "datasheet: slow Liberty: specify: line $ck_line cannot be read: 'max_capacitance 0.036;'" \
    no_supply {lef {{PIN VSS} {PIN GND} {END VSS} {END GND}}} \
        "datasheet: MACRO uctile_ckdrv_finger_x1 in the LEF has no PIN VSS of USE GROUND" \
] {
    test datasheet-8.$name "refused driver: $name" -body {
        sheet $maps uctile_ckdrv_finger_x1 driver_
    } -returnCodes error -result $result
}

test datasheet-8.no_load {a driver description without a spine load} -setup {
    set saved $uctile::datasheet::cells
    dict unset uctile::datasheet::cells uctile_ckdrv_finger_x1 load
} -body {
    sheet {} uctile_ckdrv_finger_x1 driver_
} -cleanup {
    set uctile::datasheet::cells $saved
} -returnCodes error -result "datasheet: char/datasheet.tcl gives no spine load for driver uctile_ckdrv_finger_x1"

test datasheet-8.write {the written driver page is the page of the texts} -setup {
    project [file join $scratch driver] uctile_ckdrv_finger_x1 driver_
} -body {
    set message [uctile::datasheet::write [file join $scratch driver] uctile_ckdrv_finger_x1 "at commit abc1234"]
    set channel [open [file join $scratch driver doc datasheets uctile_ckdrv_finger_x1.md] r]
    fconfigure $channel -encoding utf-8
    set written [read $channel]
    close $channel
    list $message [expr {$written eq $driver_page}]
} -result [list "datasheet: wrote [file join $scratch driver doc datasheets uctile_ckdrv_finger_x1.md]" 1]

file delete -force $scratch
cleanupTests
